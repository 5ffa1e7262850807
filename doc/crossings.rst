Crossing corners
================

The locked corners tie the transistor process to the passives and the
supply. The slow corners pair ss transistors with res and cap high at 1.71 V,
and the fast corners pair ff transistors with res and cap low at 1.89 V.
Several of the channel's figures set a transistor against a passive. The
injector's gain comes from its poly degeneration while the share k that it
must cancel comes from the inverter, Cq is a MIM capacitor that works against
the fixed 5 pF transducer, and most of the input noise is the thermal noise
of res_high_po. The crossings below break those pairings within the
specification's ranges of 1.71 to 1.89 V and 0 to 85 C. On sky130, res and
cap are both low or both high.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Transistors
     - Supply (V)
     - Temperature (C)
     - Res and cap
   * - ff_hot_lowv
     - ff
     - 1.71
     - 85
     - low
   * - ss_cold_highv
     - ss
     - 1.89
     - 0
     - high
   * - ss_cold_rclow
     - ss
     - 1.71
     - 0
     - low
   * - ss_hot_rclow
     - ss
     - 1.71
     - 85
     - low
   * - ff_cold_rchigh
     - ff
     - 1.89
     - 0
     - high
   * - ff_hot_rchigh
     - ff
     - 1.89
     - 85
     - high
   * - tt_rchigh
     - tt
     - 1.8
     - 27
     - high
   * - tt_rclow
     - tt
     - 1.8
     - 27
     - low

Runs
----

signoff/crossings.toml holds the five short benches (ac, loop, startup, hd2
and noise) at the eight crossings and at tt, declared as in
signoff/hawkecho.toml, with the specification's rows for their figures under
the same names and limits. CI runs it whole. The offset row keeps its five
mismatch samples, which run at tt alone and add five ac runs of about 4 s
each. ``signoff run signoff/crossings.toml -j 2 --out build/scratch/X/run_crossings``
took 158 s of wall time and ended in SIGNOFF PASS, with the same figures as
the single runs below.

The chain bench takes 3 to 5 minutes at each crossing, so it runs outside CI
from build/scratch/X/crossings_chain.toml, a copy of signoff/crossings.toml
that adds the chain bench as signoff/hawkecho.toml declares it, with the
chain's rows of the limits file and the shipped_code_drift row of
signoff/hawkecho.toml. The injector units' saturation margins come from the
saturation bench in the same way (build/scratch/X/crossings_saturation.toml),
which has no row. Every figure below comes from the schematic netlists with
their estimated wire loads, on the cells of commit d8ef058, without mismatch.
The power row binds at tt alone, so its figure is printed here and not judged.

With every analog block drawn, ``signoff run signoff/crossings.toml`` on the
tree of bc03899 simulated the core, the post-amplifier, the bias and the
detector from their extractions, with the top's wire loads from the macro's
extraction, and ended in SIGNOFF PASS in 149 s (8 of 8 rows). Its worst
figures were the transimpedance at 82.74 dBOhm (ff_hot_lowv), the bandwidth at
23.43 MHz (ff_hot_rchigh), the noise at 2.9866 pA/rtHz (ss_hot_rclow, 0.45% of
margin), hd2 at -50.79 dBc (ff_hot_rchigh), the loops' phase margins at 74.55
and 68.37 deg and the start-up at 158.47 us (ff_hot_rchigh). The table below
keeps the schematic runs.

Results
-------

.. list-table::
   :header-rows: 1
   :widths: 12 8 16 14 14 8 28

   * - Crossing
     - Bench
     - Figure
     - Limit
     - Result
     - Netlist
     - Command
   * - ff_hot_lowv
     - ac
     - ac.zt_dbohm
     - ≥ 80
     - 82.748, met
     - schematic
     - ``signoff sim signoff/crossings.toml ac --corner ff_hot_lowv --samples 0 --out build/scratch/X/ff_hot_lowv_ac``
   * - ss_cold_highv
     - ac
     - ac.zt_dbohm
     - ≥ 80
     - 88.361, met
     - schematic
     - ``signoff sim signoff/crossings.toml ac --corner ss_cold_highv --samples 0 --out build/scratch/X/ss_cold_highv_ac``
   * - ss_cold_rclow
     - ac
     - ac.zt_dbohm
     - ≥ 80
     - 83.349, met
     - schematic
     - ``signoff sim signoff/crossings.toml ac --corner ss_cold_rclow --samples 0 --out build/scratch/X/ss_cold_rclow_ac``
   * - ss_hot_rclow
     - ac
     - ac.zt_dbohm
     - ≥ 80
     - 82.943, met
     - schematic
     - ``signoff sim signoff/crossings.toml ac --corner ss_hot_rclow --samples 0 --out build/scratch/X/ss_hot_rclow_ac``
   * - ff_cold_rchigh
     - ac
     - ac.zt_dbohm
     - ≥ 80
     - 88.115, met
     - schematic
     - ``signoff sim signoff/crossings.toml ac --corner ff_cold_rchigh --samples 0 --out build/scratch/X/ff_cold_rchigh_ac``
   * - ff_hot_rchigh
     - ac
     - ac.zt_dbohm
     - ≥ 80
     - 87.49, met
     - schematic
     - ``signoff sim signoff/crossings.toml ac --corner ff_hot_rchigh --samples 0 --out build/scratch/X/ff_hot_rchigh_ac``
   * - tt_rchigh
     - ac
     - ac.zt_dbohm
     - ≥ 80
     - 87.869, met
     - schematic
     - ``signoff sim signoff/crossings.toml ac --corner tt_rchigh --samples 0 --out build/scratch/X/tt_rchigh_ac``
   * - tt_rclow
     - ac
     - ac.zt_dbohm
     - ≥ 80
     - 83.261, met
     - schematic
     - ``signoff sim signoff/crossings.toml ac --corner tt_rclow --samples 0 --out build/scratch/X/tt_rclow_ac``
   * - ff_hot_lowv
     - ac
     - ac.bw_mhz
     - ≥ 10
     - 46.613, met
     - schematic
     - ``signoff sim signoff/crossings.toml ac --corner ff_hot_lowv --samples 0 --out build/scratch/X/ff_hot_lowv_ac``
   * - ss_cold_highv
     - ac
     - ac.bw_mhz
     - ≥ 10
     - 44.267, met
     - schematic
     - ``signoff sim signoff/crossings.toml ac --corner ss_cold_highv --samples 0 --out build/scratch/X/ss_cold_highv_ac``
   * - ss_cold_rclow
     - ac
     - ac.bw_mhz
     - ≥ 10
     - 43.702, met
     - schematic
     - ``signoff sim signoff/crossings.toml ac --corner ss_cold_rclow --samples 0 --out build/scratch/X/ss_cold_rclow_ac``
   * - ss_hot_rclow
     - ac
     - ac.bw_mhz
     - ≥ 10
     - 53.203, met
     - schematic
     - ``signoff sim signoff/crossings.toml ac --corner ss_hot_rclow --samples 0 --out build/scratch/X/ss_hot_rclow_ac``
   * - ff_cold_rchigh
     - ac
     - ac.bw_mhz
     - ≥ 10
     - 31.686, met
     - schematic
     - ``signoff sim signoff/crossings.toml ac --corner ff_cold_rchigh --samples 0 --out build/scratch/X/ff_cold_rchigh_ac``
   * - ff_hot_rchigh
     - ac
     - ac.bw_mhz
     - ≥ 10
     - 26.507, met
     - schematic
     - ``signoff sim signoff/crossings.toml ac --corner ff_hot_rchigh --samples 0 --out build/scratch/X/ff_hot_rchigh_ac``
   * - tt_rchigh
     - ac
     - ac.bw_mhz
     - ≥ 10
     - 40.391, met
     - schematic
     - ``signoff sim signoff/crossings.toml ac --corner tt_rchigh --samples 0 --out build/scratch/X/tt_rchigh_ac``
   * - tt_rclow
     - ac
     - ac.bw_mhz
     - ≥ 10
     - 53.584, met
     - schematic
     - ``signoff sim signoff/crossings.toml ac --corner tt_rclow --samples 0 --out build/scratch/X/tt_rclow_ac``
   * - ff_hot_lowv
     - ac
     - ac.offset_mv
     - no limit (stretch)
     - -1.9368, printed
     - schematic
     - ``signoff sim signoff/crossings.toml ac --corner ff_hot_lowv --samples 0 --out build/scratch/X/ff_hot_lowv_ac``
   * - ss_cold_highv
     - ac
     - ac.offset_mv
     - no limit (stretch)
     - 3.8476, printed
     - schematic
     - ``signoff sim signoff/crossings.toml ac --corner ss_cold_highv --samples 0 --out build/scratch/X/ss_cold_highv_ac``
   * - ss_cold_rclow
     - ac
     - ac.offset_mv
     - no limit (stretch)
     - 6.1545, printed
     - schematic
     - ``signoff sim signoff/crossings.toml ac --corner ss_cold_rclow --samples 0 --out build/scratch/X/ss_cold_rclow_ac``
   * - ss_hot_rclow
     - ac
     - ac.offset_mv
     - no limit (stretch)
     - 2.1059, printed
     - schematic
     - ``signoff sim signoff/crossings.toml ac --corner ss_hot_rclow --samples 0 --out build/scratch/X/ss_hot_rclow_ac``
   * - ff_cold_rchigh
     - ac
     - ac.offset_mv
     - no limit (stretch)
     - -1.5697, printed
     - schematic
     - ``signoff sim signoff/crossings.toml ac --corner ff_cold_rchigh --samples 0 --out build/scratch/X/ff_cold_rchigh_ac``
   * - ff_hot_rchigh
     - ac
     - ac.offset_mv
     - no limit (stretch)
     - -6.9372, printed
     - schematic
     - ``signoff sim signoff/crossings.toml ac --corner ff_hot_rchigh --samples 0 --out build/scratch/X/ff_hot_rchigh_ac``
   * - tt_rchigh
     - ac
     - ac.offset_mv
     - no limit (stretch)
     - 0.75394, printed
     - schematic
     - ``signoff sim signoff/crossings.toml ac --corner tt_rchigh --samples 0 --out build/scratch/X/tt_rchigh_ac``
   * - tt_rclow
     - ac
     - ac.offset_mv
     - no limit (stretch)
     - 1.2625, printed
     - schematic
     - ``signoff sim signoff/crossings.toml ac --corner tt_rclow --samples 0 --out build/scratch/X/tt_rclow_ac``
   * - ff_hot_lowv
     - loop
     - loop.tia_pm_deg
     - ≥ 45
     - 74.97, met
     - schematic
     - ``signoff sim signoff/crossings.toml loop --corner ff_hot_lowv --samples 0 --out build/scratch/X/ff_hot_lowv_loop``
   * - ss_cold_highv
     - loop
     - loop.tia_pm_deg
     - ≥ 45
     - 72.95, met
     - schematic
     - ``signoff sim signoff/crossings.toml loop --corner ss_cold_highv --samples 0 --out build/scratch/X/ss_cold_highv_loop``
   * - ss_cold_rclow
     - loop
     - loop.tia_pm_deg
     - ≥ 45
     - 73.29, met
     - schematic
     - ``signoff sim signoff/crossings.toml loop --corner ss_cold_rclow --samples 0 --out build/scratch/X/ss_cold_rclow_loop``
   * - ss_hot_rclow
     - loop
     - loop.tia_pm_deg
     - ≥ 45
     - 71.93, met
     - schematic
     - ``signoff sim signoff/crossings.toml loop --corner ss_hot_rclow --samples 0 --out build/scratch/X/ss_hot_rclow_loop``
   * - ff_cold_rchigh
     - loop
     - loop.tia_pm_deg
     - ≥ 45
     - 76.79, met
     - schematic
     - ``signoff sim signoff/crossings.toml loop --corner ff_cold_rchigh --samples 0 --out build/scratch/X/ff_cold_rchigh_loop``
   * - ff_hot_rchigh
     - loop
     - loop.tia_pm_deg
     - ≥ 45
     - 81, met
     - schematic
     - ``signoff sim signoff/crossings.toml loop --corner ff_hot_rchigh --samples 0 --out build/scratch/X/ff_hot_rchigh_loop``
   * - tt_rchigh
     - loop
     - loop.tia_pm_deg
     - ≥ 45
     - 73.91, met
     - schematic
     - ``signoff sim signoff/crossings.toml loop --corner tt_rchigh --samples 0 --out build/scratch/X/tt_rchigh_loop``
   * - tt_rclow
     - loop
     - loop.tia_pm_deg
     - ≥ 45
     - 72.43, met
     - schematic
     - ``signoff sim signoff/crossings.toml loop --corner tt_rclow --samples 0 --out build/scratch/X/tt_rclow_loop``
   * - ff_hot_lowv
     - loop
     - loop.replica_pm_deg
     - ≥ 45
     - 71.65, met
     - schematic
     - ``signoff sim signoff/crossings.toml loop --corner ff_hot_lowv --samples 0 --out build/scratch/X/ff_hot_lowv_loop``
   * - ss_cold_highv
     - loop
     - loop.replica_pm_deg
     - ≥ 45
     - 67.56, met
     - schematic
     - ``signoff sim signoff/crossings.toml loop --corner ss_cold_highv --samples 0 --out build/scratch/X/ss_cold_highv_loop``
   * - ss_cold_rclow
     - loop
     - loop.replica_pm_deg
     - ≥ 45
     - 70.82, met
     - schematic
     - ``signoff sim signoff/crossings.toml loop --corner ss_cold_rclow --samples 0 --out build/scratch/X/ss_cold_rclow_loop``
   * - ss_hot_rclow
     - loop
     - loop.replica_pm_deg
     - ≥ 45
     - 68.63, met
     - schematic
     - ``signoff sim signoff/crossings.toml loop --corner ss_hot_rclow --samples 0 --out build/scratch/X/ss_hot_rclow_loop``
   * - ff_cold_rchigh
     - loop
     - loop.replica_pm_deg
     - ≥ 45
     - 71.48, met
     - schematic
     - ``signoff sim signoff/crossings.toml loop --corner ff_cold_rchigh --samples 0 --out build/scratch/X/ff_cold_rchigh_loop``
   * - ff_hot_rchigh
     - loop
     - loop.replica_pm_deg
     - ≥ 45
     - 76.72, met
     - schematic
     - ``signoff sim signoff/crossings.toml loop --corner ff_hot_rchigh --samples 0 --out build/scratch/X/ff_hot_rchigh_loop``
   * - tt_rchigh
     - loop
     - loop.replica_pm_deg
     - ≥ 45
     - 69.05, met
     - schematic
     - ``signoff sim signoff/crossings.toml loop --corner tt_rchigh --samples 0 --out build/scratch/X/tt_rchigh_loop``
   * - tt_rclow
     - loop
     - loop.replica_pm_deg
     - ≥ 45
     - 68.54, met
     - schematic
     - ``signoff sim signoff/crossings.toml loop --corner tt_rclow --samples 0 --out build/scratch/X/tt_rclow_loop``
   * - ff_hot_lowv
     - startup
     - startup.settle_us
     - ≤ 200
     - 108.66, met
     - schematic
     - ``signoff sim signoff/crossings.toml startup --corner ff_hot_lowv --samples 0 --out build/scratch/X/ff_hot_lowv_startup``
   * - ss_cold_highv
     - startup
     - startup.settle_us
     - ≤ 200
     - 160.96, met
     - schematic
     - ``signoff sim signoff/crossings.toml startup --corner ss_cold_highv --samples 0 --out build/scratch/X/ss_cold_highv_startup``
   * - ss_cold_rclow
     - startup
     - startup.settle_us
     - ≤ 200
     - 97.2, met
     - schematic
     - ``signoff sim signoff/crossings.toml startup --corner ss_cold_rclow --samples 0 --out build/scratch/X/ss_cold_rclow_startup``
   * - ss_hot_rclow
     - startup
     - startup.settle_us
     - ≤ 200
     - 101.92, met
     - schematic
     - ``signoff sim signoff/crossings.toml startup --corner ss_hot_rclow --samples 0 --out build/scratch/X/ss_hot_rclow_startup``
   * - ff_cold_rchigh
     - startup
     - startup.settle_us
     - ≤ 200
     - 171.54, met
     - schematic
     - ``signoff sim signoff/crossings.toml startup --corner ff_cold_rchigh --samples 0 --out build/scratch/X/ff_cold_rchigh_startup``
   * - ff_hot_rchigh
     - startup
     - startup.settle_us
     - ≤ 200
     - 179.98, met
     - schematic
     - ``signoff sim signoff/crossings.toml startup --corner ff_hot_rchigh --samples 0 --out build/scratch/X/ff_hot_rchigh_startup``
   * - tt_rchigh
     - startup
     - startup.settle_us
     - ≤ 200
     - 167.03, met
     - schematic
     - ``signoff sim signoff/crossings.toml startup --corner tt_rchigh --samples 0 --out build/scratch/X/tt_rchigh_startup``
   * - tt_rclow
     - startup
     - startup.settle_us
     - ≤ 200
     - 102.18, met
     - schematic
     - ``signoff sim signoff/crossings.toml startup --corner tt_rclow --samples 0 --out build/scratch/X/tt_rclow_startup``
   * - ff_hot_lowv
     - hd2
     - hd2.hd2_dbc
     - ≤ -40
     - -51.89, met
     - schematic
     - ``signoff sim signoff/crossings.toml hd2 --corner ff_hot_lowv --samples 0 --out build/scratch/X/ff_hot_lowv_hd2``
   * - ss_cold_highv
     - hd2
     - hd2.hd2_dbc
     - ≤ -40
     - -68, met
     - schematic
     - ``signoff sim signoff/crossings.toml hd2 --corner ss_cold_highv --samples 0 --out build/scratch/X/ss_cold_highv_hd2``
   * - ss_cold_rclow
     - hd2
     - hd2.hd2_dbc
     - ≤ -40
     - -58.28, met
     - schematic
     - ``signoff sim signoff/crossings.toml hd2 --corner ss_cold_rclow --samples 0 --out build/scratch/X/ss_cold_rclow_hd2``
   * - ss_hot_rclow
     - hd2
     - hd2.hd2_dbc
     - ≤ -40
     - -63.09, met
     - schematic
     - ``signoff sim signoff/crossings.toml hd2 --corner ss_hot_rclow --samples 0 --out build/scratch/X/ss_hot_rclow_hd2``
   * - ff_cold_rchigh
     - hd2
     - hd2.hd2_dbc
     - ≤ -40
     - -54.14, met
     - schematic
     - ``signoff sim signoff/crossings.toml hd2 --corner ff_cold_rchigh --samples 0 --out build/scratch/X/ff_cold_rchigh_hd2``
   * - ff_hot_rchigh
     - hd2
     - hd2.hd2_dbc
     - ≤ -40
     - -50.2, met
     - schematic
     - ``signoff sim signoff/crossings.toml hd2 --corner ff_hot_rchigh --samples 0 --out build/scratch/X/ff_hot_rchigh_hd2``
   * - tt_rchigh
     - hd2
     - hd2.hd2_dbc
     - ≤ -40
     - -57.02, met
     - schematic
     - ``signoff sim signoff/crossings.toml hd2 --corner tt_rchigh --samples 0 --out build/scratch/X/tt_rchigh_hd2``
   * - tt_rclow
     - hd2
     - hd2.hd2_dbc
     - ≤ -40
     - -59.12, met
     - schematic
     - ``signoff sim signoff/crossings.toml hd2 --corner tt_rclow --samples 0 --out build/scratch/X/tt_rclow_hd2``
   * - ff_hot_lowv
     - noise
     - noise.in_avg_pa
     - ≤ 3, stretch ≤ 2.2
     - 2.8321, met, stretch missed
     - schematic
     - ``signoff sim signoff/crossings.toml noise --corner ff_hot_lowv --samples 0 --out build/scratch/X/ff_hot_lowv_noise``
   * - ss_cold_highv
     - noise
     - noise.in_avg_pa
     - ≤ 3, stretch ≤ 2.2
     - 2.2386, met, stretch missed
     - schematic
     - ``signoff sim signoff/crossings.toml noise --corner ss_cold_highv --samples 0 --out build/scratch/X/ss_cold_highv_noise``
   * - ss_cold_rclow
     - noise
     - noise.in_avg_pa
     - ≤ 3, stretch ≤ 2.2
     - 2.6596, met, stretch missed
     - schematic
     - ``signoff sim signoff/crossings.toml noise --corner ss_cold_rclow --samples 0 --out build/scratch/X/ss_cold_rclow_noise``
   * - ss_hot_rclow
     - noise
     - noise.in_avg_pa
     - ≤ 3, stretch ≤ 2.2
     - 2.9127, met, stretch missed
     - schematic
     - ``signoff sim signoff/crossings.toml noise --corner ss_hot_rclow --samples 0 --out build/scratch/X/ss_hot_rclow_noise``
   * - ff_cold_rchigh
     - noise
     - noise.in_avg_pa
     - ≤ 3, stretch ≤ 2.2
     - 2.1679, met, stretch met
     - schematic
     - ``signoff sim signoff/crossings.toml noise --corner ff_cold_rchigh --samples 0 --out build/scratch/X/ff_cold_rchigh_noise``
   * - ff_hot_rchigh
     - noise
     - noise.in_avg_pa
     - ≤ 3, stretch ≤ 2.2
     - 2.4506, met, stretch missed
     - schematic
     - ``signoff sim signoff/crossings.toml noise --corner ff_hot_rchigh --samples 0 --out build/scratch/X/ff_hot_rchigh_noise``
   * - tt_rchigh
     - noise
     - noise.in_avg_pa
     - ≤ 3, stretch ≤ 2.2
     - 2.321, met, stretch missed
     - schematic
     - ``signoff sim signoff/crossings.toml noise --corner tt_rchigh --samples 0 --out build/scratch/X/tt_rchigh_noise``
   * - tt_rclow
     - noise
     - noise.in_avg_pa
     - ≤ 3, stretch ≤ 2.2
     - 2.6445, met, stretch missed
     - schematic
     - ``signoff sim signoff/crossings.toml noise --corner tt_rclow --samples 0 --out build/scratch/X/tt_rclow_noise``
   * - ff_hot_lowv
     - chain
     - chain.psr_trim_db
     - ≤ -20, stretch ≤ -26
     - -29.215, met, stretch met
     - schematic
     - ``signoff sim build/scratch/X/crossings_chain.toml chain --corner ff_hot_lowv --samples 0 --out build/scratch/X/ff_hot_lowv_chain``
   * - ss_cold_highv
     - chain
     - chain.psr_trim_db
     - ≤ -20, stretch ≤ -26
     - -24.144, met, stretch missed
     - schematic
     - ``signoff sim build/scratch/X/crossings_chain.toml chain --corner ss_cold_highv --samples 0 --out build/scratch/X/ss_cold_highv_chain``
   * - ss_cold_rclow
     - chain
     - chain.psr_trim_db
     - ≤ -20, stretch ≤ -26
     - -29.491, met, stretch met
     - schematic
     - ``signoff sim build/scratch/X/crossings_chain.toml chain --corner ss_cold_rclow --samples 0 --out build/scratch/X/ss_cold_rclow_chain``
   * - ss_hot_rclow
     - chain
     - chain.psr_trim_db
     - ≤ -20, stretch ≤ -26
     - -29.933, met, stretch met
     - schematic
     - ``signoff sim build/scratch/X/crossings_chain.toml chain --corner ss_hot_rclow --samples 0 --out build/scratch/X/ss_hot_rclow_chain``
   * - ff_cold_rchigh
     - chain
     - chain.psr_trim_db
     - ≤ -20, stretch ≤ -26
     - -23.478, met, stretch missed
     - schematic
     - ``signoff sim build/scratch/X/crossings_chain.toml chain --corner ff_cold_rchigh --samples 0 --out build/scratch/X/ff_cold_rchigh_chain``
   * - ff_hot_rchigh
     - chain
     - chain.psr_trim_db
     - ≤ -20, stretch ≤ -26
     - -31.009, met, stretch met
     - schematic
     - ``signoff sim build/scratch/X/crossings_chain.toml chain --corner ff_hot_rchigh --samples 0 --out build/scratch/X/ff_hot_rchigh_chain``
   * - tt_rchigh
     - chain
     - chain.psr_trim_db
     - ≤ -20, stretch ≤ -26
     - -25.018, met, stretch missed
     - schematic
     - ``signoff sim build/scratch/X/crossings_chain.toml chain --corner tt_rchigh --samples 0 --out build/scratch/X/tt_rchigh_chain``
   * - tt_rclow
     - chain
     - chain.psr_trim_db
     - ≤ -20, stretch ≤ -26
     - -33.071, met, stretch met
     - schematic
     - ``signoff sim build/scratch/X/crossings_chain.toml chain --corner tt_rclow --samples 0 --out build/scratch/X/tt_rclow_chain``
   * - ff_hot_lowv
     - chain
     - chain.psr_mid_db
     - no limit (stretch)
     - -26.626, printed
     - schematic
     - ``signoff sim build/scratch/X/crossings_chain.toml chain --corner ff_hot_lowv --samples 0 --out build/scratch/X/ff_hot_lowv_chain``
   * - ss_cold_highv
     - chain
     - chain.psr_mid_db
     - no limit (stretch)
     - -21.027, printed
     - schematic
     - ``signoff sim build/scratch/X/crossings_chain.toml chain --corner ss_cold_highv --samples 0 --out build/scratch/X/ss_cold_highv_chain``
   * - ss_cold_rclow
     - chain
     - chain.psr_mid_db
     - no limit (stretch)
     - -30.921, printed
     - schematic
     - ``signoff sim build/scratch/X/crossings_chain.toml chain --corner ss_cold_rclow --samples 0 --out build/scratch/X/ss_cold_rclow_chain``
   * - ss_hot_rclow
     - chain
     - chain.psr_mid_db
     - no limit (stretch)
     - -31.37, printed
     - schematic
     - ``signoff sim build/scratch/X/crossings_chain.toml chain --corner ss_hot_rclow --samples 0 --out build/scratch/X/ss_hot_rclow_chain``
   * - ff_cold_rchigh
     - chain
     - chain.psr_mid_db
     - no limit (stretch)
     - -24.569, printed
     - schematic
     - ``signoff sim build/scratch/X/crossings_chain.toml chain --corner ff_cold_rchigh --samples 0 --out build/scratch/X/ff_cold_rchigh_chain``
   * - ff_hot_rchigh
     - chain
     - chain.psr_mid_db
     - no limit (stretch)
     - -26.419, printed
     - schematic
     - ``signoff sim build/scratch/X/crossings_chain.toml chain --corner ff_hot_rchigh --samples 0 --out build/scratch/X/ff_hot_rchigh_chain``
   * - tt_rchigh
     - chain
     - chain.psr_mid_db
     - no limit (stretch)
     - -24.889, printed
     - schematic
     - ``signoff sim build/scratch/X/crossings_chain.toml chain --corner tt_rchigh --samples 0 --out build/scratch/X/tt_rchigh_chain``
   * - tt_rclow
     - chain
     - chain.psr_mid_db
     - no limit (stretch)
     - -33.071, printed
     - schematic
     - ``signoff sim build/scratch/X/crossings_chain.toml chain --corner tt_rclow --samples 0 --out build/scratch/X/tt_rclow_chain``
   * - ff_hot_lowv
     - chain
     - chain.code_error
     - ≤ 2
     - 0, met
     - schematic
     - ``signoff sim build/scratch/X/crossings_chain.toml chain --corner ff_hot_lowv --samples 0 --out build/scratch/X/ff_hot_lowv_chain``
   * - ss_cold_highv
     - chain
     - chain.code_error
     - ≤ 2
     - 0, met
     - schematic
     - ``signoff sim build/scratch/X/crossings_chain.toml chain --corner ss_cold_highv --samples 0 --out build/scratch/X/ss_cold_highv_chain``
   * - ss_cold_rclow
     - chain
     - chain.code_error
     - ≤ 2
     - 1, met
     - schematic
     - ``signoff sim build/scratch/X/crossings_chain.toml chain --corner ss_cold_rclow --samples 0 --out build/scratch/X/ss_cold_rclow_chain``
   * - ss_hot_rclow
     - chain
     - chain.code_error
     - ≤ 2
     - 0, met
     - schematic
     - ``signoff sim build/scratch/X/crossings_chain.toml chain --corner ss_hot_rclow --samples 0 --out build/scratch/X/ss_hot_rclow_chain``
   * - ff_cold_rchigh
     - chain
     - chain.code_error
     - ≤ 2
     - 0, met
     - schematic
     - ``signoff sim build/scratch/X/crossings_chain.toml chain --corner ff_cold_rchigh --samples 0 --out build/scratch/X/ff_cold_rchigh_chain``
   * - ff_hot_rchigh
     - chain
     - chain.code_error
     - ≤ 2
     - 0, met
     - schematic
     - ``signoff sim build/scratch/X/crossings_chain.toml chain --corner ff_hot_rchigh --samples 0 --out build/scratch/X/ff_hot_rchigh_chain``
   * - tt_rchigh
     - chain
     - chain.code_error
     - ≤ 2
     - 0, met
     - schematic
     - ``signoff sim build/scratch/X/crossings_chain.toml chain --corner tt_rchigh --samples 0 --out build/scratch/X/tt_rchigh_chain``
   * - tt_rclow
     - chain
     - chain.code_error
     - ≤ 2
     - 0, met
     - schematic
     - ``signoff sim build/scratch/X/crossings_chain.toml chain --corner tt_rclow --samples 0 --out build/scratch/X/tt_rclow_chain``
   * - ff_hot_lowv
     - chain
     - chain.code_drift
     - ≤ 2
     - 1, met
     - schematic
     - ``signoff sim build/scratch/X/crossings_chain.toml chain --corner ff_hot_lowv --samples 0 --out build/scratch/X/ff_hot_lowv_chain``
   * - ss_cold_highv
     - chain
     - chain.code_drift
     - ≤ 2
     - 0, met
     - schematic
     - ``signoff sim build/scratch/X/crossings_chain.toml chain --corner ss_cold_highv --samples 0 --out build/scratch/X/ss_cold_highv_chain``
   * - ss_cold_rclow
     - chain
     - chain.code_drift
     - ≤ 2
     - 0, met
     - schematic
     - ``signoff sim build/scratch/X/crossings_chain.toml chain --corner ss_cold_rclow --samples 0 --out build/scratch/X/ss_cold_rclow_chain``
   * - ss_hot_rclow
     - chain
     - chain.code_drift
     - ≤ 2
     - 1, met
     - schematic
     - ``signoff sim build/scratch/X/crossings_chain.toml chain --corner ss_hot_rclow --samples 0 --out build/scratch/X/ss_hot_rclow_chain``
   * - ff_cold_rchigh
     - chain
     - chain.code_drift
     - ≤ 2
     - 1, met
     - schematic
     - ``signoff sim build/scratch/X/crossings_chain.toml chain --corner ff_cold_rchigh --samples 0 --out build/scratch/X/ff_cold_rchigh_chain``
   * - ff_hot_rchigh
     - chain
     - chain.code_drift
     - ≤ 2
     - 1, met
     - schematic
     - ``signoff sim build/scratch/X/crossings_chain.toml chain --corner ff_hot_rchigh --samples 0 --out build/scratch/X/ff_hot_rchigh_chain``
   * - tt_rchigh
     - chain
     - chain.code_drift
     - ≤ 2
     - 0, met
     - schematic
     - ``signoff sim build/scratch/X/crossings_chain.toml chain --corner tt_rchigh --samples 0 --out build/scratch/X/tt_rchigh_chain``
   * - tt_rclow
     - chain
     - chain.code_drift
     - ≤ 2
     - 0, met
     - schematic
     - ``signoff sim build/scratch/X/crossings_chain.toml chain --corner tt_rclow --samples 0 --out build/scratch/X/tt_rclow_chain``
   * - ff_hot_lowv
     - chain
     - chain.srr_db
     - ≥ 25
     - 38.039, met
     - schematic
     - ``signoff sim build/scratch/X/crossings_chain.toml chain --corner ff_hot_lowv --samples 0 --out build/scratch/X/ff_hot_lowv_chain``
   * - ss_cold_highv
     - chain
     - chain.srr_db
     - ≥ 25
     - 38.611, met
     - schematic
     - ``signoff sim build/scratch/X/crossings_chain.toml chain --corner ss_cold_highv --samples 0 --out build/scratch/X/ss_cold_highv_chain``
   * - ss_cold_rclow
     - chain
     - chain.srr_db
     - ≥ 25
     - 38.82, met
     - schematic
     - ``signoff sim build/scratch/X/crossings_chain.toml chain --corner ss_cold_rclow --samples 0 --out build/scratch/X/ss_cold_rclow_chain``
   * - ss_hot_rclow
     - chain
     - chain.srr_db
     - ≥ 25
     - 38.909, met
     - schematic
     - ``signoff sim build/scratch/X/crossings_chain.toml chain --corner ss_hot_rclow --samples 0 --out build/scratch/X/ss_hot_rclow_chain``
   * - ff_cold_rchigh
     - chain
     - chain.srr_db
     - ≥ 25
     - 37.727, met
     - schematic
     - ``signoff sim build/scratch/X/crossings_chain.toml chain --corner ff_cold_rchigh --samples 0 --out build/scratch/X/ff_cold_rchigh_chain``
   * - ff_hot_rchigh
     - chain
     - chain.srr_db
     - ≥ 25
     - 44.641, met
     - schematic
     - ``signoff sim build/scratch/X/crossings_chain.toml chain --corner ff_hot_rchigh --samples 0 --out build/scratch/X/ff_hot_rchigh_chain``
   * - tt_rchigh
     - chain
     - chain.srr_db
     - ≥ 25
     - 38.98, met
     - schematic
     - ``signoff sim build/scratch/X/crossings_chain.toml chain --corner tt_rchigh --samples 0 --out build/scratch/X/tt_rchigh_chain``
   * - tt_rclow
     - chain
     - chain.srr_db
     - ≥ 25
     - 42.411, met
     - schematic
     - ``signoff sim build/scratch/X/crossings_chain.toml chain --corner tt_rclow --samples 0 --out build/scratch/X/tt_rclow_chain``
   * - ff_hot_lowv
     - chain
     - chain.power_mw
     - ≤ 4 at tt only
     - 1.7243, not bound
     - schematic
     - ``signoff sim build/scratch/X/crossings_chain.toml chain --corner ff_hot_lowv --samples 0 --out build/scratch/X/ff_hot_lowv_chain``
   * - ss_cold_highv
     - chain
     - chain.power_mw
     - ≤ 4 at tt only
     - 1.5066, not bound
     - schematic
     - ``signoff sim build/scratch/X/crossings_chain.toml chain --corner ss_cold_highv --samples 0 --out build/scratch/X/ss_cold_highv_chain``
   * - ss_cold_rclow
     - chain
     - chain.power_mw
     - ≤ 4 at tt only
     - 0.693, not bound
     - schematic
     - ``signoff sim build/scratch/X/crossings_chain.toml chain --corner ss_cold_rclow --samples 0 --out build/scratch/X/ss_cold_rclow_chain``
   * - ss_hot_rclow
     - chain
     - chain.power_mw
     - ≤ 4 at tt only
     - 1.2832, not bound
     - schematic
     - ``signoff sim build/scratch/X/crossings_chain.toml chain --corner ss_hot_rclow --samples 0 --out build/scratch/X/ss_hot_rclow_chain``
   * - ff_cold_rchigh
     - chain
     - chain.power_mw
     - ≤ 4 at tt only
     - 2.0993, not bound
     - schematic
     - ``signoff sim build/scratch/X/crossings_chain.toml chain --corner ff_cold_rchigh --samples 0 --out build/scratch/X/ff_cold_rchigh_chain``
   * - ff_hot_rchigh
     - chain
     - chain.power_mw
     - ≤ 4 at tt only
     - 3.2326, not bound
     - schematic
     - ``signoff sim build/scratch/X/crossings_chain.toml chain --corner ff_hot_rchigh --samples 0 --out build/scratch/X/ff_hot_rchigh_chain``
   * - tt_rchigh
     - chain
     - chain.power_mw
     - ≤ 4 at tt only
     - 1.4513, not bound
     - schematic
     - ``signoff sim build/scratch/X/crossings_chain.toml chain --corner tt_rchigh --samples 0 --out build/scratch/X/tt_rchigh_chain``
   * - tt_rclow
     - chain
     - chain.power_mw
     - ≤ 4 at tt only
     - 1.4772, not bound
     - schematic
     - ``signoff sim build/scratch/X/crossings_chain.toml chain --corner tt_rclow --samples 0 --out build/scratch/X/tt_rclow_chain``
   * - ff_hot_lowv
     - saturation
     - saturation.unit_saturation_mv
     - above 0 (no row)
     - 164.36, saturated
     - schematic
     - ``signoff sim build/scratch/X/crossings_saturation.toml saturation --corner ff_hot_lowv --samples 0 --out build/scratch/X/ff_hot_lowv_saturation``
   * - ss_cold_highv
     - saturation
     - saturation.unit_saturation_mv
     - above 0 (no row)
     - 223.65, saturated
     - schematic
     - ``signoff sim build/scratch/X/crossings_saturation.toml saturation --corner ss_cold_highv --samples 0 --out build/scratch/X/ss_cold_highv_saturation``
   * - ss_cold_rclow
     - saturation
     - saturation.unit_saturation_mv
     - above 0 (no row)
     - 260.94, saturated
     - schematic
     - ``signoff sim build/scratch/X/crossings_saturation.toml saturation --corner ss_cold_rclow --samples 0 --out build/scratch/X/ss_cold_rclow_saturation``
   * - ss_hot_rclow
     - saturation
     - saturation.unit_saturation_mv
     - above 0 (no row)
     - 173.21, saturated
     - schematic
     - ``signoff sim build/scratch/X/crossings_saturation.toml saturation --corner ss_hot_rclow --samples 0 --out build/scratch/X/ss_hot_rclow_saturation``
   * - ff_cold_rchigh
     - saturation
     - saturation.unit_saturation_mv
     - above 0 (no row)
     - 195.89, saturated
     - schematic
     - ``signoff sim build/scratch/X/crossings_saturation.toml saturation --corner ff_cold_rchigh --samples 0 --out build/scratch/X/ff_cold_rchigh_saturation``
   * - ff_hot_rchigh
     - saturation
     - saturation.unit_saturation_mv
     - above 0 (no row)
     - 52.3, saturated
     - schematic
     - ``signoff sim build/scratch/X/crossings_saturation.toml saturation --corner ff_hot_rchigh --samples 0 --out build/scratch/X/ff_hot_rchigh_saturation``
   * - tt_rchigh
     - saturation
     - saturation.unit_saturation_mv
     - above 0 (no row)
     - 203.7, saturated
     - schematic
     - ``signoff sim build/scratch/X/crossings_saturation.toml saturation --corner tt_rchigh --samples 0 --out build/scratch/X/tt_rchigh_saturation``
   * - tt_rclow
     - saturation
     - saturation.unit_saturation_mv
     - above 0 (no row)
     - 208.43, saturated
     - schematic
     - ``signoff sim build/scratch/X/crossings_saturation.toml saturation --corner tt_rclow --samples 0 --out build/scratch/X/tt_rclow_saturation``

Findings
--------

Every binding row holds at every crossing, and no bench failed or lost a
figure. The misses are on two stretch rows, which gate nothing, so
signoff/crossings.toml passes with them printed as notes.

.. list-table::
   :header-rows: 1
   :widths: 18 30 52

   * - Row
     - Crossings and figure
     - Cause
   * - noise_stretch (noise.in_avg_pa, at most 2.2 pA/rtHz)
     - Every crossing except ff_cold_rchigh (2.168), from 2.239 at
       ss_cold_highv to 2.913 at ss_hot_rclow.
     - About three quarters of the input noise at 5 MHz is thermal noise of
       res_high_po. At ss_hot_rclow the feedback resistor gives 29% of the
       noise power, the injector's sink resistors 22%, its source resistors
       20%, its sink nfets 9%, the post-amplifier 9% and the TIA inverter 7%
       (scratch .noise at 5 MHz on the deck of that run, code 31). The noise
       power goes inversely with the sheet resistance, which is 15% low at
       res low and 14% high at res high. At 27 C, res low raises it by 16% and res high
       lowers it by 10%, so the low crossings at 85 C are the worst.
   * - psr_stretch (chain.psr_trim_db, at most -26 dB)
     - ss_cold_highv (-24.14), ff_cold_rchigh (-23.48) and tt_rchigh
       (-25.02), the crossings with cap high at 27 C or below.
     - The quadrature part of the supply gain at the shipped code is -0.061,
       -0.057 and -0.056 there, while the search trims only the in-phase
       part. The MIM's area capacitance is 11.5% high at cap high, so Cq
       grows while the transducer does not, and Cq over-cancels. Across the
       crossings the quadrature part spans -0.061 to +0.028, and even a
       centred Cq leaves about 0.045 (-27 dB) at each end before any
       in-phase residue.

Margins
-------

The crossings come closer to four binding limits than the locked corners do.
The locked figures are single runs of signoff/hawkecho.toml on the same
cells, except psr, which is from the corner run in doc/results.md on the
cells before commit d8ef058.

.. list-table::
   :header-rows: 1
   :widths: 16 16 16 52

   * - Row
     - Worst crossing
     - Worst locked corner
     - Reading of the cells
   * - noise (at most 3 pA/rtHz)
     - 2.913 at ss_hot_rclow
     - 2.811 at ff_hot
     - The resistor noise above.
   * - startup (at most 200 us)
     - 179.98 at ff_hot_rchigh
     - 166.53 at ss_hot
     - The last node to settle is the sink gate ng, behind the two sections
       of hawkecho_sink_bias (a res_high_po_0p35 of l = 1100 and a 50 um
       MIM each). Their time constant grows with res and cap high, so the
       high crossings settle in 161 to 180 us and the low ones in 97 to
       109 us.
   * - psr (at most -20 dB)
     - -23.48 at ff_cold_rchigh
     - -24.40 at ss_cold
     - The quadrature part above (-0.057) and an in-phase part of -0.035,
       because the part ships code 17 from its 27 C search while code 16 is
       best at 0 C.
   * - transimpedance (at least 80 dBOhm)
     - 82.75 at ff_hot_lowv
     - 82.93 at ff_hot
     - Rf and the post-amplifier loads are both res_high_po, so the
       transimpedance moves by about 2.3 dB with each res corner (83.26 dBOhm
       at tt_rclow, 87.87 dBOhm at tt_rchigh).

The smallest saturation margin of the injector's devices is 52 mV, at the
master's pfet (xcore.xsink.xp0) at ff_hot_rchigh. The same bench gives 60 mV
at ff_hot and 165 mV at ss_hot, so the margin is set by ff transistors at
85 C and 1.89 V rather than by the passives.

On the extracted core
---------------------

Once hawkecho_core was drawn, signoff/crossings.toml simulates its extraction
like signoff/hawkecho.toml, and CI runs it whole on every landing. Its first
run on the extraction, ``signoff run signoff/crossings.toml`` after Cq was
re-centred and the fixed parts were written as drawn, ended SIGNOFF PASS with
these worst cases over the eight crossings and tt. The chain bench was not
repeated at the crossings on the extraction.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Crossing
   * - transimpedance
     - at least 80 dBOhm
     - 82.75
     - ff_hot_lowv
   * - bandwidth
     - at least 10 MHz
     - 25.8
     - ff_hot_rchigh
   * - noise
     - at most 3 pA/rtHz
     - 2.92
     - ss_hot_rclow
   * - hd2
     - at most -40 dBc
     - -46.4
     - ff_hot_rchigh
   * - tia_stability
     - at least 45 deg
     - 71.6
     - ss_hot_rclow
   * - replica_stability
     - at least 45 deg
     - 68.0
     - ss_cold_highv
   * - startup
     - at most 200 us
     - 189.0
     - ff_hot_rchigh
   * - unit_saturation (core's schematic)
     - above 0 mV
     - 52.3
     - ff_hot_rchigh

Start-up at ff_hot_rchigh is the thinnest margin, 11 us, set by the sink
gates behind the two RC sections, which the extracted wiring on ng slows by
about 9 us against the schematic.
