Design review
=============

The plan was reviewed before design work by reviewers who had only the
specification, the locked limits and the plan. Each finding came with a
failing case worked by hand. The first table keeps the case, its severity,
the fix now in the design, and the test or run that covers it, with what that
run showed. Unless a line says otherwise, the results in the first two
tables come from ``signoff run signoff/hawkecho.toml`` as it stood then, on
the schematic netlists of every block at the five corners and the five
mismatch samples, before the core was drawn. Those runs are not in
doc/results.md, which holds only the latest run, on the core's extraction.

Case 10 came from a second reading of the plan and the specification. The
second table holds the review of the changes that the first cut made to the
plan, made the same way by a reviewer with no part in the design, who worked
each case with scratch simulations. The third table holds the review of the
layout plan, whose results come from the drawn core. The fourth holds the
review of the landed channel that led to the quadrature trim.

Review of the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, and result
   * - 1
     - One 30 kHz RC on the sink gates leaves a 7.5 mV triangle under the
       1 MHz trim steps, so the sink current moves by about 3% of gi between
       reset and decision and the search lands 1.5 to 2 codes high.
     - high
     - Two RC sections on the sink gates, each at 30 kHz or below.
     - trim_search at every corner, with code_best and code_found printed by
       the chain bench. code_error is 0 or 1 at every corner and on every
       mismatch sample. The slow part of the sink-gate ripple under the trim
       steps is at most 0.1 mV at ff_hot (scratch run of the second review).
   * - 2
     - d_cosim outputs are zero at every operating point, so with the code
       select in the logic the sweep, the ac deck and the noise deck would all
       run at code 0, and cmp_rst would be low.
     - high
     - Five kit mux2 cells in the top select code_in while trim is low, and
       kit gates hold cmp_rst high and cmp_clk low.
     - The chain bench decodes the code-line voltages applied at each of the
       32 sweep points and stops on any mismatch, and it ran clean at every
       corner and sample. psr_mid_code is printed (-38.8 dB at tt), and the
       noise deck runs at code 31.
   * - 3
     - Cq sized as Cin·gmp/gmn ignores that the input moves by gi·Rf at the
       null, about 0.54 rather than 0.47, so a perfect in-phase trim still
       leaves -22.9 dB, and -19 dB at ss_hot.
     - high
     - Cq from the simulated residual at the trimmed code, centred between
       ss and ff.
     - psr at ss_hot and ff_hot, with the quadrature part at code_found
       printed by the chain bench. That part is -0.006 at tt, -0.053 at
       ss_cold, -0.046 at ss_hot, +0.021 at ff_cold and +0.039 at ff_hot.
       psr is -25.1 dB at ss_hot and -26.6 dB at ff_hot.
   * - 4
     - At ss_cold the post-amplifier gain is 12% high, and the stacked
       in-phase and quadrature residuals reach -18.6 dB.
     - high
     - With 1 and 3 the in-phase term is bounded by the trim_search row and
       the quadrature by the centred Cq, for -23 dB at worst.
     - psr and psr_mismatch at the ss corners. psr is -24.4 dB at ss_cold and
       -25.1 dB at ss_hot, and -35.8 dB at worst on the mismatch samples. The
       gain is 17% high at ss_cold, more than assumed, so psr_stretch misses
       at both ss corners. A gain set by a resistor ratio remains the option.
   * - 5
     - One code is only 2.7 mV at the detector's pair, so 1.5 mV offset
       sigma, charge injection and the supply-point term stack to 3.1 codes
       against 2.
     - medium
     - Pair sized for 1.0 mV sigma at its gates with 0.8 pF coupling, and a
       half-LSB unit dumped during the search, so that the search rounds.
     - trim_search at every corner and on the mismatch samples, 1 or less.
       The pair gives 1.02 mV sigma at its gates on 32 seeds (scratch run,
       doc/notes/postamp_bias_detector.md).
   * - 6
     - With vq at 0.3 V the units' source-to-drain voltage falls below Vdsat
       at ff_hot, gi collapses and code 31 no longer reaches the null.
     - high
     - vq inside the window between drain-side saturation at ff_hot and the
       degeneration drop at ss_cold.
     - The chain bench prints the worst saturation margin over every unit,
       sink and master device. These units left 0.67 V at ff_hot with vq at
       0.5 V, so vq was set to 0.25 V for the drop across their source
       resistors at ss_cold (doc/design_notes.rst). The tightest devices are
       the master pfets at ff_hot, about 60 mV inside saturation (second
       review), and the bench now finds the same 60 mV there. psr is -26.6 dB
       and code_error 0 at ff_hot.
   * - 7
     - The bandwidth used the unloaded inverter gain. With Rf loading the
       output G is 7.25 and the chain gives 9.3 MHz at ss_hot.
     - high
     - Inverter gm about 4 mS with gm·ro of 20 or more, and a post-amplifier
       pole at 50 MHz or more.
     - bandwidth at ss_hot is 40.4 MHz, and 35.3 MHz at ss_cold, the worst
       corner. The inverter's loaded gain is near 40.
   * - 8
     - Noise was budgeted at tt only. The sinks and the post-amplifier add
       more than budgeted and ff_hot reaches 2.6 to 2.7 pA/rtHz.
     - medium
     - Budget at ff_hot with flicker noise, post-amplifier tail at 160 uA,
       vq decoupled on chip with no series resistor.
     - noise is 2.81 pA/rtHz at ff_hot and 2.57 at ss_hot. The stretch row
       misses at every corner (2.37 to 2.81). The injector's resistors are
       the largest part (doc/design_notes.rst).
   * - 9
     - The CPU budget left out the mismatch chain runs and the fault reruns.
     - medium
     - Counted in, and faults aimed at short benches.
     - The CI wall time is measured at each landing. ``bash .ci/run`` on a
       fresh clone of main took 654 s of wall time on 8 cores and passed
       with the first cut, and 933 s once the model, logic and flow benches
       and their faults were in (three configurations, all SIGNOFF PASS).
       On a 2.0 GHz machine of 8 cores, a fresh clone of 36063ba took 2796 s
       of wall time and 254 CPU-minutes and passed (seven configurations,
       all SIGNOFF PASS); a corner's chain run took up to 22 minutes there,
       so that bench's time-out is 60 minutes.
   * - 10
     - A shipped part keeps the code found at 27 C, but the chain bench
       searched again at each corner's temperature, so psr and function used
       a code that the part never has, and the drift of the inverter's k with
       temperature went uncounted.
     - medium
     - The chain bench searches at 27 C with the corner's process and uses
       that code for psr_trim_db and srr_db at the corner's temperature.
       code_error still comes from a search at the corner's temperature.
     - psr and function at the four outer corners now use the 27 C code. It
       differs from the code found at the corner's temperature by 1 at most
       (project row shipped_code_drift, at most 2).

Review of the changes
---------------------

The changes reviewed were the post-amplifier on a pfet_01v8_lvt pair with
its loads to vss, vq at 0.25 V with the injector's new resistors, the
four-unit master, the detector's transmission-gate reset and latch clear, the
bias changes, and the chain bench's second session. The reviewer checked and
found sound the post-amplifier and bias headroom, the gain spread's effect on
transimpedance and bandwidth (82.75 dBOhm and 26.6 MHz at worst, crossings
included), noise, hd2, both loops, vq's ripple and the supply-point shift at
ss_cold (0.7 code), the sink gates under the trim steps, start-up at the worst
crossing (179 us), the detector's polarity and timing, and the two-session
chain.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, and result
   * - 11
     - The replica's quarter units had w=1 sinks mirrored from w=4 master
       devices and carried 6% less than their units, so vref moved by
       0.46 mV a code and lagged the code through the 28 kHz low-pass. The
       first decision of a search then depended on the code held before
       trim, by 0.33 code, which took the tt trim stack with mismatch to
       2.03 codes against 2.
     - medium
     - The tester and the chain bench hold code_in at 16, the first trial,
       before trim. The replica's w=1 sinks have 6% less degeneration. Sinks
       of w=4 l=8 were tried and put start-up past its limit
       (doc/design_notes.rst).
     - Operating points at codes 0, 16 and 31: vref now moves by -0.07 mV a
       code at tt, -0.20 at ss_cold and +0.11 at ff_hot. trim_search at every
       corner, 1 or less.
   * - 12
     - The chain bench's worst saturation margin left out the master devices,
       whose pfets have the least margin (about 60 mV at ff_hot).
     - low
     - The bench includes the master's pfets and nfets.
     - unit_saturation_mv in the chain bench, 60 mV at ff_hot on the
       master's pfets.
   * - 13
     - The output common mode moved to 0.15 to 0.22 V with the loads on vss,
       and the datasheet did not give it.
     - low
     - Stated in the README's signal interface.
     - Operating points at the five corners (second review).
   * - 14
     - The design notes gave a stale Cq.
     - low
     - Corrected.
     - None needed.

Review of the layout plan
-------------------------

The layout plan was read against the landed cells and benches and the sign-off
command's notes on drawn blocks, with hand arithmetic. The results below come
from ``signoff run signoff/core.toml`` (DRC, LVS and the core's own row at tt,
ss_cold and ff_hot, SIGNOFF PASS) and from ``signoff run
signoff/hawkecho.toml``, whose rows simulate the core's extraction. Case L3
was entered with the logic bench, from the SIGNOFF PASS run that the datasheet
quotes.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, and result
   * - L1
     - 4·Rf drawn as four Rf-length segments sums to 168.8 um against one
       l=172.5 device in the schematic, 2.1% off, so LVS fails.
     - high
     - The replica's schematic writes 4·Rf as four l=42.2 devices in series,
       as drawn.
     - LVS of the core matches (626 devices, 15 ports). replica_stability on
       the extraction, 69.0 deg at worst (tt).
   * - L2
     - Cq written with vdd on its top plate cannot match a layout with in on
       the top plate, and drawn the schematic's way it would put its bottom
       plate's parasitic on in.
     - high
     - The schematic writes ``xcq in vdd``, and Cq is re-centred on the
       extracted input (47.4 um square, from 48).
     - LVS matches. Quadrature part at the trimmed code on the extraction,
       -0.041 at ss_cold and +0.045 at ff_hot (chain bench, signoff sim).
       psr after trim -25.6 dB at worst (ff_hot), -27.7 dB at ss_cold.
   * - L3
     - A logic bench that counts searches ending more than one code from the
       behavioural null cannot catch a vote rule that keeps on two of four,
       since a changed tie moves the result by exactly one code.
     - medium-high
     - The bench compares every search bit for bit, final and intermediate
       codes, with a reference search fed the same decisions, and drives
       every 2 to 2 tie on every bit.
     - logic_bench: 0 failures over 672 searches and 160 directed patterns.
       The planted fault vote_two_of_four is caught with 197 failures, 60 of
       them the directed ties.
   * - L4
     - Without fb, rin and rfb as core pins, the top cannot join each loop's
       feedback end to its input, and the start-up probe of the replica's
       input names no vector once rin is a port.
     - medium
     - Pins fb, rin and rfb on hawkecho_core, joined in the top. The loop
       deck places its probes between them, and the start-up deck probes
       rin as the top's net.
     - LVS matches with the 15 ports. On the extraction: TIA and
       replica phase margins 71.9 and 69.0 deg at worst, start-up 175 us at
       ss_hot.
   * - L5
     - The core-alone transimpedance is Rf·G/(1 + G), below the
       specification's 80 dBOhm, which holds only after the post-amplifier.
     - medium-low
     - The core's own row is at least 74 dBOhm.
     - signoff/core.toml on the extraction: 79.75 dBOhm at tt, 80.61 at
       ss_cold and 78.69 at ff_hot, met at all three.

Review of the landed channel
----------------------------

The channel as landed, with every row met on the extracted core, was reviewed
against the specification's echo band. Cases Q1 to Q4, Q6 and Q7 bear on the
channel; Q5 bears on the macro, and its result comes from ``signoff run
signoff/macro.toml``. Unless a line says
otherwise, the results come from ``signoff run signoff/hawkecho.toml`` with
the quadrature trim in, on the core's extraction, on the tree committed as
8f63d93 (doc/results.md).

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, and result
   * - Q1
     - Supply rejection was judged at 1 MHz alone and the trim nulled only
       the in-phase term: trimmed, the outer corners gave about -17 dB at
       3 MHz and -13 dB at 5 MHz (schematic), and below about 70 kHz the
       sink-gate and reference filters let the ripple through.
     - high
     - A quadrature trim: Cq is a fixed Cq0 and a 5-bit array of 53 fF MIM
       units with a half unit, found by the same detector and engine on
       one-clock supply ramps. The chain bench prints the trimmed supply gain
       at 0.3, 1, 3 and 5 MHz; project rows psr_band (-20 dB) and
       quad_search. The datasheet plots the trimmed supply gain from 10 kHz
       to 10 MHz and states the band where -20 dB holds.
     - psr_band met: -23.97 dB at tt, -23.16 at ss_cold, -25.88 at
       ss_hot, -25.64 at ff_cold and -23.02 at ff_hot, -24.08 to -27.60 over
       the five samples at tt. The trimmed gain stays at or below -20 dB from
       85 kHz to 7.0 MHz at every corner and sample (doc/datasheet.md). The
       stretch row psr_band_stretch (-26 dB) is missed at every corner and at
       four samples of five.
   * - Q2
     - hd2 followed the untrimmed output offset with no mismatch samples, and
       the offset spread over process from the replica's w=1 sinks, which
       were corrected at tt alone.
     - medium-high
     - The replica's sinks are w=2 l=4, whose threshold follows the main
       sinks' over process, with 3.3% shorter degeneration; project row
       hd2_mismatch with five samples at ff_hot (doc/design_notes.rst).
     - hd2_mismatch: -46.54 to -55.23 dBc over the five samples at
       ff_hot, met (-40 dBc). Output offset at tt, three sigma over five
       samples: -19.0 to +18.8 mV.
   * - Q3
     - model_agreement could hardly fail: the model was fitted from the
       sweep it was judged on, and the planted model fault was caught by the
       transimpedance row without running the model.
     - medium-high
     - The model bench fits every parameter from held block runs at 1 and
       5 MHz (in, fb and vtia held), none of them the judged sweeps, and
       judges the 32 in-phase codes at 1 MHz and the 32 quadrature codes at
       5 MHz (project row model_quadrature, 3 dB). The planted fault moves
       one bit-4 unit onto bit 3's select lines in the schematic and the
       layout.
     - model_agreement 0.13 to 1.47 dB and model_quadrature 0.18 to 0.84
       dB over the five corners, both met (3 dB). The planted fault is caught
       by model_agreement: 13.41 dB at tt, above 3 dB at two corners of five
       (faults check of the same run).
   * - Q4
     - A search without a half unit truncates by up to a step, and the
       quadrature null drifts with temperature, so the plan's array gave
       -19.7 dB at ff_hot and 5 MHz.
     - high
     - A half unit at vss during the search and at vdd in service; 31 units
       of 53 fF. The drift proved larger than budgeted (about five codes from
       27 to 85 C at ff), so the tester writes the quadrature code found plus
       two (doc/design_notes.rst).
     - psr_band at ff_hot -23.02 dB, where the code as found gave -19.12 dB
       in the corner run before the centring; quad_search at most one code at
       every corner and sample, met (two codes).
   * - Q5
     - The macro as planned fails LVS and DRC: cells/hawkecho.spice, the
       macro's LVS schematic, held 15 ideal wire-load capacitors, and the
       kit's hd cells carry no well taps, so their n-wells extract as
       floating nets and the row rule fails.
     - medium-high
     - The wire loads moved to benches/wires.spice, which only the benches
       of the top read, and are now set from the macro's extraction less
       each block's own (tools/wires.py, ``make wires``); a test checks that
       every load lands on a net of the top. The kit cells sit in one row with
       a sky130_fd_sc_hd__tapvpwrvgnd_1 at each end and between groups of
       three or four cells.
     - signoff/macro.toml: DRC clean in KLayout and Magic, LVS matched against
       cells/hawkecho.spice, the leaf schematics and the kit's cells, the LEF
       check passed, and macro_transimpedance 85.81 dBOhm at tt, 88.02 at
       ss_cold and 82.92 at ff_hot on the whole extraction (at least 80),
       SIGNOFF PASS. Rules nsd.5a and psd.5a, which that DRC leaves out:
       no finding on any block or on the macro (``make implants``,
       tools/implants.py, in the CI run on 36063ba).
   * - Q6
     - A model with Cq = Cq0 + qcode·dCq alone has the wrong slope or a
       total capacitance that swings with qcode.
     - medium
     - Cq = Cq0 + qcode·dC and Cin = Cin0 + (31 - qcode)·dC in
       model/hawkecho.va.
     - The model's transimpedance and noise are the same at qcode 0 and 31
       at every corner (tt: 85.82 dBOhm and 1.925 pA/rtHz at both; model bench
       of the same run), and model_quadrature is met (Q3).
   * - Q7
     - The CPU line was stale: the search transient runs about 43 us and the
       outer corners search twice.
     - medium
     - The search at the corner's own temperature runs the in-phase phase
       alone, and the quadrature sweep shares one operating point. The
       chain bench drives the engine's clock as a digital source and caps
       the search's step at a quarter clock.
     - The search at tt took 36,555 time steps and the chain bench ran out
       of its 20 minutes at ff_cold and ff_hot (doc/design_notes.rst, "The
       chain bench ran out of time at ff"). With the engine's clock digital and
       the search's step capped at a quarter clock, the corner run's spec
       check took 17 min 35 s and its planted faults 3 min 42 s on 8 cores.
