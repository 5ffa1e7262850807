Design notes
============

Each section below records a design failure met while the channel was
brought up, with its cause and its fix. Each figure names the run and the
netlist that gave it. "signoff sim" means ``signoff sim signoff/hawkecho.toml
BENCH --corner CORNER``, and "the corner run" means ``signoff run
signoff/hawkecho.toml`` as it stood when the section was written: up to
"Layout of the core" every block was simulated from its schematic, and from
there on hawkecho_core from its extraction unless the section says otherwise.
doc/results.md holds only the latest corner run, on the extracted core, so the
earlier schematic figures below are not in it. "scratch" means a deck outside
the project built from the project's cells and the kit's corner models, such
as the chain bench's sweep alone at a fixed supply. The post-amplifier's and
the detector's own failures are in doc/notes/postamp_bias_detector.md.

Injector gain moved with the supply at ss_cold
----------------------------------------------

With vq at 0.5 V, the in-phase null of the 32-code sweep at ss_cold moved from
code 20.5 at 1.71 V to code 17.7 at 1.80 V (scratch sweeps), so the search, which centres on
1.80 V, could not land within two codes of the sweep at 1.71 V. The units'
source resistors carried only about 0.15 V at ss_cold and 1.71 V, which left
gm·Rs near 4 instead of 8 or more, and gi followed the units' overdrive.

The units sit well inside saturation at ff_hot (0.67 V of margin at vq
0.5 V), so the window that the plan gives for vq is conservative for these
units. vq was lowered to 0.25 V, which raises the drop across each source
resistor to about 0.35 V at ss_cold, and the sink resistors were cut from
545 to 300 squares so that the sinks kept their drop at the higher unit
current (they were later raised to 540 squares for noise, below). The null
then moves by about one code between 1.71 and 1.80 V at ss_cold and by less
than 0.1 code at ff_hot (scratch sweeps). The level is set once, in
benches/levels.spice, which the fixture, the loop deck and the chain bench
read.

Quadrature residual not centred between ss and ff
-------------------------------------------------

The first Cq (47.5 um square) left a quadrature part of +0.045 at the null at
ff_hot and -0.013 at ss_cold (chain bench by signoff sim, 1.89 and 1.71 V). A larger Cq
makes the quadrature part more negative, and its spread between the ss and ff
corners comes mostly from the MIM capacitor's own corner against the fixed
5 pF transducer. Cq was first resized to 49.8 um square to centre those two corners, and,
once the chain ran at all four outer corners, to 48 um square (4.6 pF at tt),
which centres the extremes, ss_hot and ff_hot.

Slow start-up of the sink gates
-------------------------------

The start-up bench gave 196 us at ss_hot (signoff sim) against the 200 us limit, three
times the plan's estimate. The plan counted two independent 6.5 us sections,
but the first section also sees the resistance of the master's diode (about
0.55 MOhm), and the sink gates add about 2.9 pF to the second capacitor, so
the slow pole lies near 28 us. The master is now four copies of a unit in
parallel, which cuts the diode's resistance by four and keeps each section
at its 29 kHz corner. The start-up bench then gave 164 us at ss_hot (signoff sim), and 167 us in
the corner run.

The engine runs only in the first transient of a session
--------------------------------------------------------

The chain bench first ran the search at the corner's temperature and then a
second search at 27 C in the same ngspice session. In the second transient
the engine's outputs never changed. A scratch deck with the engine alone
in d_cosim and ideal pulses on its inputs shows the same: the first transient ends with done high, the
second gives no output event at all. The search at 27 C therefore runs in a
session of its own, ahead of the main session. Both sessions read the same
netlist and seed, and each prints the output offset at the corner's
temperature, which the bench compares to show that both simulated the same
mismatch sample.

Tagged lines split by ngspice's notes
-------------------------------------

The chain bench read its tagged lines from a log that held both stdout and
stderr, and a note written to stderr landed in the middle of a code-line
record. The bench now keeps stderr in its own file and checks both.

The search landed low at ss_cold
--------------------------------

With the first-cut detector, the chain bench at ss_cold found code 16 while
the sweep's minimum was at 21 (signoff sim, before the vq change). The output
steps at the decisions, read from the search's record, showed the detector
answering low on steps of +1.1 and +3.6 mV, a threshold of about +4 mV. A
check of the detector alone (scratch) then found that its nfet reset
switches, passing the 0.9 V reset level, left the gates about 50 mV short of
it after the three reset clocks at ss_cold, so each decision carried part of
the period before. That is the likely cause. Each switch now has a
pfet_01v8_lvt beside it, the detector alone decides +/-0.5 mV steps correctly
at ss_cold, and the corner run gives code_error 1 at ss_cold.

The second-harmonic deck stopped before simulating
--------------------------------------------------

The hd2 deck sized its input with ``0.1/gain[0]`` on a one-point ac result,
which ngspice refused as indexing a scalar, so the row was not measured in
the first corner run. The deck now divides by the scalar gain.

The fingerprint named unsaved nodes
-----------------------------------

The first two-session chain printed v(xdut.vtia) - v(xdut.vref) as part of its
fingerprint, but the session saves only the nodes that the bench reads, so
ngspice stopped with an invalid expression. The fingerprint is now the output
offset alone, which the session saves.

Figures far from the plan
-------------------------

These come from the corner run on the schematic netlists of every block,
before the core was drawn.

Bandwidth is 46 MHz at tt and 35 MHz at ss_cold, against the plan's 18 MHz.
Each inverter device runs near gm/ID 11 at 0.4 mA, so gmn + gmp is 8.6 mS
rather than 4 mS, and with gm·ro of 85 the loaded gain G is about 40. The
TIA's closed-loop bandwidth scales with 1 + G. The phase margins stay above
70 degrees at every corner.

Noise is 2.45 pA/rtHz at tt and 2.81 pA/rtHz at ff_hot, against the plan's
2.15 and 2.45. A breakdown of the .noise contributions at tt and code 31
puts about 40% of the output noise power in the injector's source and sink
resistors and a further 20% in the units' transistors, against 5% for Rf.
A degenerated unit has a current noise near 4kT/Rs, so the source part is
set by the total gi of about 65 uS at code 31, and the sinks add in
proportion to the unit current over the drop across their resistors. The sink
resistors were therefore raised to 540 squares, the largest that keeps the
sinks 145 mV inside saturation at ff_hot, which lowered the ff_hot figure
from 3.16 to 2.88 pA/rtHz (noise deck at ff_hot, before the post-amplifier
changed). A larger Rf would lower gi and its noise, at the
cost of a quadrature residual that grows with Rf.

Start-up takes 167 us at ss_hot against the plan's 60 us, within the
200 us limit. The sink gates, which settle through the two 29 kHz sections,
are the slowest node, with vref and the outputs following them.

The replica's reference moved with the code
-------------------------------------------

The replica's injector runs at a quarter of the current, and its first cut
made each quarter unit's sink a w=1 l=2 nfet mirrored from the master's w=4
devices. The narrow device has a higher threshold, and with the gate voltage
shared, less of the sink's gate drive falls across its degeneration, so it
carried about 6% less than its unit at tt. Every unit switched in left a net
DC current in the replica and moved vref by 0.45 mV a code (operating points
at codes 0, 16 and 31). vref follows through the 28 kHz low-pass, so at the
first trial of a search the detector saw a step that depended on the code held
before trim, worth about 0.33 code.

Sinks of the unit width and four times the length (w=4 l=8) moved vref by
only 0.05 mV a code, but they put about 15 pF of gate on the sink-gate node
and start-up rose to 228 us at ss_hot against the 200 us limit. hd2 was
10 dB worse in the same run. The replica keeps its w=1 l=2
sinks with its degeneration resistors 6% shorter, which moves vref by
-0.07 mV a code at tt, -0.20 at ss_cold and +0.11 at ff_hot. The chain bench
and the trim procedure hold code_in at 16, the search's first trial, before
trim rises, so the first decision sees no step from the replica either way.

Layout of the core
------------------

The core is drawn by layout/core.py from four parts: layout/devices.py (MOS
fingers, taps and vias), layout/passives.py (res_high_po serpentines and
cap_mim_m3_1), layout/frontend.py (the inverter rows, Rf and 4·Rf, the
reference low-pass and the capacitors) and layout/injector_array.py (the unit
columns, the master, the code buffers and the dump holder). The notes below
are the failures met while drawing it, each checked with ``signoff run`` on a
scratch analog configuration with ``--only drc,lvs`` or with ``signoff
extract``.

The pfet row of the inverters failed Magic's latch-up rule (LU.3) with only a
tap above it, because the far ends of its 15 um fingers lay too far from any
n-tap. A tap column at each end of the row cleared it.

A res_high_po_0p35 dummy with both ends on vss was extracted by Magic with a
false length and width, and the run that read it stopped with an error. The
dummy columns at the array's ends are therefore plain poly strips under the
resistor implants, with no contacts, so they are no devices. The front end's
1p41 dummies, shorted to vss, extract as shorted devices, which LVS drops.

Without shields, the array's in and rin lines coupled about 100 fF into each
other and dump about 107 fF into vdd (extraction of the array alone). A vss
line now runs between each pair, which left 4 fF from in to rin. The 44 fF from
in to dump comes from two parallel met1 runs in every main column and stays.

Three parts were checked alone before they were joined: one main unit column
(LVS against hawkecho_injector_unit, all six unit kinds in turn), the front
end, and each capacitor. The whole array then matched at its first LVS run
with 268 nfet, 270 pfet, one nfet_01v8_lvt and 146 res_high_po_0p35.

Output offset moved by 20 mV on the drawn core
----------------------------------------------

The first full run on the extraction gave an output offset of 21.0 mV at tt
without mismatch, against 1.0 mV on the schematic, and hd2 at ss_cold fell
from -71.8 to -44.7 dBc with the offset's asymmetry (``signoff run
signoff/hawkecho.toml``, then ``signoff sim ... ac --corner tt --schematic``).
The schematic wrote each fixed part as one wide pfet and one wide sink
(w=130 and w=52 in the main array, w=32.5 and w=13 in the replica), while the
layout draws it as thirteen unit fingers, which LVS merges. The replica's
fingers are w=1 sinks, whose narrow-width threshold makes them carry about 6%
less than one wide device at the same gate voltage, so the replica's fixed
part left a net current of about 0.25 uA through its 4·Rf.

The fixed part is now its own subcircuit, hawkecho_injector_fixed, written
finger by finger as drawn, and the replica's fixed sinks take the same 6%
shorter degeneration as its bit units (l=156.19 for 166.16). The fingered
schematic reproduced the extraction's 20.99 mV before the resistor change,
and the offset at tt is 1.16 mV after it (``signoff sim ... ac --corner tt
--schematic``). On the extraction, hd2 is -57.8 dBc at tt and -53.3 dBc at
ss_cold, and the offset at ss_cold is 16.4 mV (``signoff sim ... --corner``).

Margins on the extracted core
-----------------------------

The thinnest margins on the schematic were checked again once every row ran on
the core's extraction (``signoff run signoff/hawkecho.toml`` after the fixes
above). None crossed its limit.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Schematic
     - Extracted core
   * - Units' saturation margin at ff_hot (master pfets)
     - above 0
     - 60 mV
     - 60.4 mV (the saturation bench stays on the schematic)
   * - Start-up at ss_hot
     - 200 us
     - 167 us
     - 175 us
   * - Input noise at ff_hot
     - 3 pA/rtHz
     - 2.81
     - 2.83
   * - Supply gain after trim, worst corner
     - -20 dB
     - -24.4 dB (ss_cold)
     - -25.6 dB (ff_hot), -27.7 dB at ss_cold
   * - hd2 at ff_hot
     - -40 dBc
     - -49.5 dBc
     - -45.1 dBc

Start-up slowed by the wiring on the sink gates (0.48 pF on ng beside its
50 x 50 MIM). The supply gain improved at ss_cold because Cq was re-centred on
the extracted input, which moved the worst corner to ff_hot, where the
in-phase part of the code found at 27 C dominates. hd2 at ff_hot follows the
untrimmed output offset, -13.5 mV there against 1.1 mV at tt and 16.4 mV at
ss_cold: the replica's w=1 sinks carry a narrow-width threshold whose 6%
compensation is set at tt, and since the fixed part is drawn in the same
fingers, more of the replica's current now follows it across process.

After the schematic changes for the layout (pins fb, rin and rfb, Cq's top
plate on in, 4·Rf as four devices, one set of code buffers, the fingered fixed
parts and Cq re-centred), the five corners and five samples were run once on
the schematic alone, without the core's wire estimates (``signoff run`` on a
scratch copy of signoff/hawkecho.toml without the core's layout key). Every
binding row was met, with the supply gain after trim at -25.1 dB at worst
(ss_cold), start-up at 165.5 us (ss_hot) and hd2 at -45.2 dBc (ff_hot).

The model departed from the plan's equations
--------------------------------------------

The first fit of model/hawkecho.va to the plan's equations gave a negative Cq
and Cin at ff_cold. Four points of the plan did not hold on the transistors
(model bench, ``signoff sim signoff/hawkecho.toml model --corner CORNER`` on
the extracted core).

The quadrature term enters with a minus sign. With Zt = -Rf·G/(1 + G), a
current s·Cq·(1 - x)·v into the input gives -s·Rf·G/(1 + G)·(Cq·(1 - x) - Cin·x)
at the output, and the transistors agree with that sign.

The loop gain G is 29 to 44 over the corners, not the 10 of the cancellation
budget, so x at the null is close to k (about 0.48).

The units' current lags or leads the supply by a few nanoseconds (-2.6 to
+1.7 ns), from the pfet's own capacitance to the supply and the sink's
filtered gate. One parameter, unit_delay, adds gi·delay to the quadrature
term, and with it Cq (5.6 to 6.8 pF) and Cin (6.6 to 7.0 pF, the transducer
and the inverter's input) fit at every corner.

The input noise rises above a few MHz because the inverter's voltage noise
acts across the input's capacitance. A white voltage source (about 2.7 nV/rtHz)
across Cq + Cin gives a band average of 2.32 pA/rtHz at tt against 2.38 on the
transistors.

The two poles of Zt are a complex pair (Q about 0.55), the input's time
constant Rf·Ct/(1 + G) with the inverter's output pole, and the supply terms do
not pass through them, since x already carries the loop's lag. The fitted
post-amplifier pole (52 MHz) lies below its -3 dB point (about 90 MHz),
because the pair has more phase lag than one pole gives, and the fit is made
up to 10 MHz, where the channel is used.

The agreement is then 0.05 to 0.21 dB over the codes above -45 dB at the five
corners. The planted model fault was first aimed at the bandwidth row, but a
decade-wide detector coupling capacitor and loads drawn in 0.35 um poly both
left the bandwidth above 18 MHz. The fault is the post-amplifier's loads a
decade long, which pushes the pair into triode (fitted gain 2.0 at tt falls to
0.03) and fails the transimpedance row at every corner. It never ran the
model, so it has been replaced by a slip in the injector's select lines that
model_agreement catches (see "The quadrature model row missed by 14.75 dB"
below).

The output offset followed the process through the replica's narrow sinks
------------------------------------------------------------------------

With the quadrature trim in, the hd2 row was given five mismatch samples at
ff_hot, the corner with the least margin. The untrimmed output offset, which
hd2 follows, spread over the corners from +15.6 mV at ss_cold to -13.3 mV at
ff_hot without mismatch (``signoff sim ... ac --corner CORNER --schematic``),
and hd2 on the five samples at ff_hot lay between -46.95 and -40.96 dBc
(``signoff sim ... hd2 --corner ff_hot --samples 5 --schematic``). The cause
was the replica's w=1 sinks: their narrow-width threshold leaves them about 6%
short of their units, which the shorter degeneration corrected at tt alone, so
the replica's DC current through 4·Rf moved with the threshold over process,
by about 5.5 mV at the output for each 1% of the replica's sink current.

The replica's sinks are now w=2 l=4, whose threshold follows the main sinks'
(w=4 l=2) over the corners, with their degeneration 3.3% shorter (rsink 0.967
in cells/replica.spice, and the same lengths in layout/injector_array.py). The
nominal offsets became 0.03 mV at tt, 3.77 at ss_cold, 2.20 at ss_hot, -0.92
at ff_cold and -2.77 at ff_hot, and hd2 on the same five samples at ff_hot
-55.15 to -44.38 dBc, nominal -50.78 (same runs, schematic). Sinks of w=4 l=8
were tried first and left offsets of -19 to -35 mV, since the threshold also
follows the length. What is left is random: at ff_hot the core and the
post-amplifier each give about 3 to 3.5 mV sigma at the output (scratch runs
with the mismatch switched off in one block at a time).

Start-up slowed by the replica's wider sinks
--------------------------------------------

The w=2 l=4 sinks put more gate on the sink-gate node, and start-up reached
188 us at ss_hot (``signoff sim ... startup --corner ss_hot``) and 202.97 us
at ff_hot with the high resistors and capacitors (the same bench through
signoff/crossings.toml), both on the extracted core, against 200 us. The
node's second filter capacitor, beside which the sink gates now hang, was cut
from 50 um to 39 um square in cells/injector.spice and layout/frontend.py.
The filter still has to hold the sink gates still under the trim steps, which
the trim_search and quad_search rows check at every corner. Start-up is then 147.5 us at ss_hot and 158.5 us at that crossing
(same benches, extracted core), and the core still matches in LVS
(``signoff extract signoff/core.toml``).

The quadrature model row missed by 14.75 dB
-------------------------------------------

The first model with the array on both sides, judged over the 32 quadrature
codes at 5 MHz, missed its row by 14.75 dB at tt, at qcode 15, where the
transistors reach -39.7 dB (``signoff sim ... model --corner tt``, extracted
core). The model's null lay two codes high: its quadrature part was +0.05
off at 5 MHz, as if about 0.09 pF of net capacitance from the supply were
missing. Composing the held blocks' own admittances at 5 MHz by hand (scratch
decks on the model bench's netlist, in, fb and vtia held) reproduced the
closed loop to 0.0001, so the blocks were sound and the model's fit was not.

Four terms were missing. Rf couples 4 fF from vtia to fb besides the
inverter's 38 fF into in, and the bench took the feedback capacitance at in
alone, so the fit of Zt's pole pair put the missing (1 + G)·4 fF, 0.17 pF,
into Ct, and the term through which k·v drives the input's admittance used
that Ct (k·0.17 pF is 0.08 pF). The input's capacitance falls by 6 fF from 1
to 5 MHz, k leads the inverter's input gain by 10 ps, and each quadrature
unit on vdd adds a conductance that rises with the square of the frequency
through its driver's on-resistance (2.2e-8 S a unit at 5 MHz).

The bench now takes the current into both in and fb, fits each admittance as
a cubic in s through its values at 1 and 5 MHz, takes Cin from the held input
and keeps the pole pair's Ct as a check (12.925 against 12.923 pF at tt), and
fits k's lead and the array's loss. The quadrature row is then 0.18 dB at tt,
0.54 at ss_cold and 0.84 at ff_hot, and model_agreement 1.47, 0.16 and 0.23 dB
(same bench at each corner). The planted fault that moves one bit-4 unit onto
bit 3's select lines leaves model_agreement at 13.4 dB at tt (same bench on a
patched copy).

The trimmed supply gain at 5 MHz missed -20 dB at ff_hot
---------------------------------------------------------

The first corner run with both trims gave -19.12 dB at 5 MHz at ff_hot
against the psr_band row's -20 dB, and -23.4 dB at ss_hot (corner run,
extracted core). At 27 C the quadrature search landed within one code of its
sweep's minimum at every process, so the miss was drift: the part ships with
the codes found at 27 C, and at ff the quadrature null moves up by about five
codes from 27 to 85 C: the model's drift record (doc/drift.md, ``make
drift``, extracted core) puts the null at ff at qcode 21, 22, 24 and 26 at 0,
27, 55 and 85 C, at tt at 15, 15, 16 and 18, and at ss at 10 to 11. x follows k, which rises
from 0.479 at 0 C to 0.498 at 85 C at ff and by less than 0.004 at ss (model
fits), and Ct·dx is about 0.16 pF, three of the array's steps; the other two
codes of the drift were not traced further. The in-phase code drifts by one
code at the same corner. The architecture's budget had taken 0.16 pF for the
whole drift.

A fixed offset on the quadrature code written in service was scanned on the
extracted core (scratch decks on the model bench's netlists, codes shipped by
that run, supply gain at 0.3, 1, 3 and 5 MHz at each corner). Worst over the
five corners: -18.8 dB with the code as found (ff_hot), -20.5 dB with one code
more (ff_hot), -22.5 dB with two (ff_hot; -24.0 at tt, -23.2 at ss_cold) and
-18.7 dB with three (ss_cold). The tester therefore writes the quadrature code
found plus two, capped at 31, which centres the code shipped from 27 C on the
drift over 0 to 85 C; the search and its row (quad_search) still judge the code
found. The price is the typical figure: at tt the worst of the four
frequencies is about -24 dB instead of -39.7 dB, so the stretch row
psr_band_stretch (-26 dB) is missed at every corner. Holding the stretch row
would need an inverter whose k drifts less with temperature at ff, which was
not attempted.

Thin hold slack of the trim engine
----------------------------------

The first flow run, with HOLD_SLACK_MARGIN at 0.1 ns, left 0.107 ns of hold
slack at the fast corner (ff_n40C_1v95 with the 5% derate, path trial[0] to
trial[0]). The margin was raised to 0.2 ns, which gives 0.199 ns
(``signoff sim signoff/hawkecho.toml flow --corner tt``). Setup slack at the
slow corner (ss_100C_1v60) is 45.6 ns of the 62.5 ns period.

The chain bench ran out of time at ff
-------------------------------------

With the quadrature search in, the corner run (``signoff run
signoff/hawkecho.toml`` on c8b2804) stopped the chain bench at ff_cold and
ff_hot after its 20 minutes, and the ss corners took 18 minutes of them: an
outer corner runs the 43 us search at 27 C and the 22 us in-phase search at its
own temperature, one after the other. The search at tt had 36,555 time steps
over its 43 us, most of them at the clock's edges: the bench drove the engine's
clock as an analog pulse with 1 ns edges through 50 Ohm into 20 fF, which cut
the step to a few ps at every edge although nothing but the engine reads that
node, and the 5 ns cap on the step held most of the rest. The engine's clock
now enters d_cosim as a digital source (d_osc, rising at the same clock edges),
and the search's step is capped at a quarter clock. In the first 6 us of the
search at tt (scratch, the bench's deck cut short) the steps fell from 5,059 to
1,535 (digital clock and a 15 ns cap), and the detector's clock, reset and
decision edges moved by at most 0.02 ns between a 5 ns and a 15 ns cap. The engine's edges now lie
on the clock edges that the supply's ramps are centred on, where the analog
clock's threshold crossing had put them 1.7 ns late. ``signoff sim
signoff/hawkecho.toml chain --corner tt`` then gave the same codes and band
figures at tt and at the five samples as the corner run, echo-to-ripple ratios
within 0.01 dB of it. The search at tt then took 11,500 steps, and the bench
at tt 8.5 minutes with the five samples beside it (15 minutes in the corner
run before).

Layout of the blocks and the macro
----------------------------------

layout/postamp.py, layout/bias.py and layout/detector.py draw the three other
analog blocks from the same primitives as the core, each inside a 3 um ring of
vdd on met3 with vss on met4 over it and with every pin on met2 at its edge.
Each has a configuration of kind analog (signoff/postamp.toml, bias.toml and
detector.toml) with one row on the block alone. layout/hawkecho.py then places
the core, the three blocks in a column beside the core's input end and one row
of kit cells over it, and joins them with met1 across and met2 along, so that
the supply straps on met3 and met4 cross any signal. Each failure below was
met with ``signoff extract`` or ``signoff run`` on the configuration named.

The drawing slips were these. In the post-amplifier, the met4 strap from each
sink's tap stack started 0.18 um short of the stack's pad, and LVS reported an
untied substrate; the strap now starts at the stack's centre. In the bias
block, two via2 cuts landed 0.29 um apart on one met3 track, a track then held
a single via under met3's minimum area, and a via pad centred on a source bar
left a 0.015 um slot of met1; the stub, track length and pad were moved. In
the detector, met1 stubs stopped at the diffusion edge, short of the strips'
met1 (LVS), the cross-quad's 0.6 um gaps left its n-implants 0.35 um apart
(nsdm.1), and a dummy's met1 met its mcons with no enclosure (met1.4). In the
macro, the supply stacks at the ends of the kit row were first three single
stacks 0.6 um apart, whose tall met3 pads stood 0.22 um apart (m3.2); one
via stack over the rail's end replaced them.

Tap rows ended flush with their implant
---------------------------------------

Rules nsd.5a and psd.5a of the kit's periphery rules ask for 0.125 um of
implant round every diffusion and tap, except on an edge that butts the other
implant. The injector's and the plate drivers' tap rows are drawn a column at
a time, and each column's strip had its implant flush with the tap at the
column's sides so that the columns merge into one row; at the two ends of each
row the tap had no enclosure, in four places of hawkecho_core and the same
four in the macro. The DRC that signoff runs (the kit's KLayout deck and
Magic's full rules) does not check these two rules, so it passed them. Each
strip's implant now runs 0.125 um past the tap at both ends (tap_strip in
layout/injector_array.py). The core's extraction is unchanged by it (the same
file, compared byte for byte with ``signoff extract signoff/core.toml``), and
signoff/core.toml and macro.toml still pass DRC and LVS. tools/implants.py
checks both rules on every block and on the macro (``make implants``, part of
``make test``) and found none in the CI run on 36063ba; tests/faults/tap_strip_implant_flush.patch
plants the flush ends in a copy of the drawing, and the check names all four.

The post-amplifier's tail mirror crossed the model's width bins
---------------------------------------------------------------

The bias block draws its reference nfet and cascode, w=10, as two 5 um
fingers, for interleaving, while the post-amplifier's sinks that copy them
were drawn as single 10 um fingers. The kit's nfet model is binned by finger
width, so the copy was no longer 1:1: the post-amplifier's supply current,
which the bias_tail row of signoff/bias.toml holds between 160 and 200 uA, was
194.5 uA on the extraction at tt against 182.7 uA on the schematic
(``signoff run signoff/bias.toml``, 4 uA from the limit at ff_hot). A
schematic with only the reference split into 5 um fingers gave the same
194.5 uA. The post-amplifier's sinks are now four cascoded stacks of 5 um, and
both schematics write each device finger by finger as drawn. The current is
182.7 uA at tt on the extraction and on the schematic, 176.4 uA at ss_cold and
189.7 uA at ff_hot (same run).

Systematic offset of the drawn detector
---------------------------------------

The first extraction of the detector shifted every mismatch sample's offset by
about +2.5 mV (``signoff sim signoff/detector.toml detector_offset``). The
routing coupled the two sides unequally: the clock track ran closer to setb
than to resetb (1.49 against 0.86 fF), the reset track ran 19 um along gaten's
coupling plate and 4 um along gatep's (0.84 against 0.27 fF), gaten's track
lay beside vrst's, and the tail's drain jog ran beside resetb. The clock now
runs over the pfets, the reset track is symmetric and leaves sideways, the
quad moved 1 um away from vrst, and the tail is two fingers with its drain on
the centre line. The offset without mismatch is now +0.375 mV at all three
corners, against -0.125 mV on the schematic (the bench's step is 0.25 mV),
and the sigma of five samples 0.895 mV at tt. The reset track still couples
0.57 fF to gaten and 0.33 fF to gatep.

On the extraction, ngspice's default reltol of 1e-3 let decisions within
about 1 mV of the trip point flip, so dec changed three times in one staircase
and the trip-point finder refused the run. The offset deck sets reltol to
1e-4.

The macro's detector landed off its outline
-------------------------------------------

The first LVS of the macro (``signoff extract signoff/macro.toml``) found
vdd, vss, outp, outn, ibias and dec on one net. layout/hawkecho.py placed
each block by its width and height as though its outline began at the cell's
origin, which holds for the core, the post-amplifier and the bias but not for
the detector, whose cell origin lies on its centre line. Turned a quarter turn,
the detector landed 9.4 um and 29 um off its place, across its own straps. Each block is
now placed by its bounding box, and the macro matched at the next run.

The planted load fault escaped once the post-amplifier was drawn
----------------------------------------------------------------

The planted fault postamp_load_decade_short shortened the post-amplifier's
loads in cells/postamp.spice alone. Once signoff/hawkecho.toml listed the
post-amplifier's layout, every row simulated its extraction, so the patch
changed nothing that was simulated and the faults check reported that no
transimpedance item failed (``signoff run signoff/hawkecho.toml``). The patch
now shortens the loads in layout/postamp.py as well, and the fault rebuilds
the layout, as a designer's slip in the sizing would reach both: on a copy
with the patch, the transimpedance at tt is 73.39 dBOhm against 80 (``signoff
sim signoff/hawkecho.toml ac --corner tt``).

Figures that moved when the blocks were drawn
---------------------------------------------

With every block simulated from its extraction and the top's wire loads taken
from the macro (``signoff run signoff/hawkecho.toml`` on e7ce872, against the
run on 8f63d93 with the core alone drawn), every row still holds, and these
figures moved by more than a tenth of their margin:

.. list-table::
   :header-rows: 1

   * - Row
     - Before
     - After
     - Limit
   * - psr, ff_hot
     - -31.1 dB
     - -27.3 dB
     - -20 dB
   * - shipped_code_drift, ff_hot
     - 1 code
     - 2 codes
     - 2 codes
   * - psr_band, ff_hot
     - -23.0 dB
     - -22.2 dB
     - -20 dB
   * - Echo-to-ripple ratio, ff_hot
     - 40.2 dB
     - 36.3 dB
     - 25 dB
   * - Output offset, mean ± 3 sigma of five samples at tt
     - -19.0 to +18.8 mV
     - -33.4 to +27.3 mV
     - none

The first three have one cause: the in-phase search at 27 C at ff now ends
on code 17 where it ended on 18, while the sweep's minimum is 17 at ff_cold
and 19 at ff_hot, so the 27 C null lies between 17 and 18 and the search's
rounding decides it. The part shipped with 17 is left two codes from its null
at 85 C. Between the two runs the detector, post-amplifier and bias changed
from schematics with estimated loads to their extractions and the top's wire
loads changed with them; which of these moved the search was not isolated by
a run. The detector's own offset without mismatch moved by +0.5 mV on its
extraction (+0.375 against -0.125 mV, signoff/detector.toml), a fifth of a
code at its pair, which is enough where the null lies so near a code's edge.
Since the nulls at 0 and 85 C lie two codes apart at ff, any code from 17 to
19 found at 27 C keeps the drift row at two codes or less, so the row holds
whichever way the search rounds; no change was made.

The offset's spread grew with the same change of netlists. The five samples
draw each device's mismatch independently, and the drawn blocks have other
devices than their schematics had (the post-amplifier's pair as sixteen
12 um fingers, the tail's sinks as four stacks of 5 um); with five samples
the spread's estimate is itself uncertain by about a third, and the offset
has no limit. The second harmonic, which follows it, stays within its row on
the five samples at ff_hot (-45.9 dBc against -40).
