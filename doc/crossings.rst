Crossing runs
=============

The locked corners pair slow transistors with a cold die, a low supply and high resistor and capacitor values (ss_cold), and fast transistors with a hot die, a high supply and low values (ff_hot). The crossing runs take the other combinations that the specification's ranges allow: a supply of 1.62 to 1.98 V, -20 to 85 C, resistors and capacitors high or low, and a baseband common mode of 0.85 V with 50 mV either way. They cover slow and cold, fast and hot at low supply, and passives against transistors. The three shortest testbenches run at each of them once, outside CI: headroom with its core run core_headroom, tx_hi and tx_lo.

Corners
-------

The crossing corners are held by ``benches/crossings.toml``, a configuration of its own that lists the same cells and testbenches as the sign-off configuration. It is kept outside ``signoff/`` so that CI does not run it, and it does not include the locked limits file, whose corners it cannot add to.

===================  =======  ==========  ===============  =========================  ========================
Corner               Process  Supply (V)  Temperature (C)  Resistors and capacitors   Baseband common mode (V)
===================  =======  ==========  ===============  =========================  ========================
ss_cold_1v62         ss       1.62        -20              high                       0.85
ss_cold_1v98         ss       1.98        -20              high                       0.85
ff_hot_1v62          ff       1.62        85               low                        0.85
ff_hot_1v62_rc_high  ff       1.62        85               high                       0.85
ss_cold_1v98_rc_low  ss       1.98        -20              low                        0.85
tt_cold              tt       1.8         -20              typical                    0.85
tt_hot               tt       1.8         85               typical                    0.85
ss_cold_cm_0v80      ss       1.62        -20              high                       0.80
ss_cold_cm_0v90      ss       1.62        -20              high                       0.90
ff_hot_cm_0v80       ff       1.98        85               low                        0.80
ff_hot_cm_0v90       ff       1.98        85               low                        0.90
===================  =======  ==========  ===============  =========================  ========================

ss_cold_1v62 has the conditions of the locked corner ss_cold and is run again here so that the slow and cold pair is complete in one table.

Baseband common mode
--------------------

The testbench stimulus sets the baseband common mode from the parameter ``bb_cm``, which is 0.85 V unless a corner's ``params`` sets it. signoff writes a corner's parameters into the run deck both ahead of the deck and again after it. Because the last ``.param`` of a name wins, the corner's value overrides the stimulus default, and every configuration that does not set ``bb_cm`` runs at 0.85 V as before. The headroom command run repeats the header's parameters after the deck in the same way.

This was checked on the runs below. In ``run.sp`` of tx_hi at ss_cold_cm_0v80 the line ``.param bb_cm=0.8`` follows the deck, the mean of ``bbi_p`` and ``bbi_n`` over the measured period is 0.800 V (0.850 V at ss_cold_1v62 and 0.900 V at ss_cold_cm_0v90), and the headroom operating point puts ``bbi_p`` at 0.725, 0.775 and 0.825 V at the baseband trough for 0.80, 0.85 and 0.90 V. At tt, tx_hi and tx_lo give the same waveform, sample for sample, with ``bb_cm`` at its default as with the common mode written into the sources as a constant.

Running
-------

::

   make crossings
   make crossings CROSSING=ff_hot_cm_0v80

The target first runs ``make draw``, which draws the core from ``layout/iq_core.tcl`` in Magic, extracts it and writes ``build/layout/iq_core.merged.spice``, so it also works from a clean clone. It then runs ``signoff sim benches/crossings.toml headroom core_headroom tx_hi tx_lo --samples 0 -j 3``, three ngspice runs at a time, each on one thread. ``CROSSING`` takes one corner or several, with commas between them, and runs only those. Note that drawing empties ``build/layout`` first, so the target must not run while another simulation reads the extracted core. The whole target took 4 min 9 s, of which drawing and extraction took 15 s and the 44 runs the rest. Each run leaves its deck and log under ``build/signoff/crossings.sim.headroom+core_headroom+tx_hi+tx_lo/spec``, beside ``table.md``. The target ends with a non-zero status when a run fails or a row below is missed.

Results
-------

Every figure below is from one whole run of ``make crossings`` on this tree. The core iq_core (both Gilbert cells and the summing load) is simulated from its extracted layout. ``make draw`` draws it from ``layout/iq_core.tcl``, signoff extracts it, and the gate fingers of each device are merged back into one device of nf fingers, with every extracted capacitor kept. The other blocks are schematics (transistors with junction areas and estimated wire loads, among them 10 fF at each follower input for the wire from the core's summing pins).

The headroom testbench is the exception. Extraction renumbers the core's devices that it probes, so it takes the core from its schematic files, which hold no wiring capacitance. core_headroom reads the same drain and source voltages on the extracted core from its labelled nets.

tx_hi (full range, LO 2.4 GHz, 40 MHz tone, extracted core):

===================  =======  ===========  ==========  ========
Corner               gain_db  sideband_db  carrier_db  out_cm_v
===================  =======  ===========  ==========  ========
ss_cold_1v62           -3.34        117.3        58.9     0.466
ss_cold_1v98           -2.85        118.1        57.8     0.795
ff_hot_1v62            -7.17        137.7        63.6     0.672
ff_hot_1v62_rc_high    -5.99        108.3        59.1     0.595
ss_cold_1v98_rc_low    -3.72        131.4        61.6     0.870
tt_cold                -3.52        130.1        59.3     0.723
tt_hot                 -5.41        126.6        60.5     0.726
ss_cold_cm_0v80        -3.19        117.5        59.1     0.473
ss_cold_cm_0v90        -3.41        116.9        58.8     0.461
ff_hot_cm_0v80         -6.65        133.3        62.2     1.010
ff_hot_cm_0v90         -6.71        137.1        62.2     1.004
===================  =======  ===========  ==========  ========

tx_lo (low-power range, same stimulus, extracted core):

===================  =======  ===========  ==========  ========
Corner               gain_db  sideband_db  carrier_db  out_cm_v
===================  =======  ===========  ==========  ========
ss_cold_1v62           -4.98        113.5        64.0     0.665
ss_cold_1v98           -4.44        116.8        62.8     0.999
ff_hot_1v62            -9.31        133.0        68.4     0.851
ff_hot_1v62_rc_high    -7.54        108.8        64.1     0.811
ss_cold_1v98_rc_low    -5.89        129.8        66.9     1.037
tt_cold                -5.30        126.7        64.6     0.905
tt_hot                 -7.50        124.7        65.8     0.931
ss_cold_cm_0v80        -4.98        113.4        64.1     0.667
ss_cold_cm_0v90        -4.97        113.5        64.0     0.662
ff_hot_cm_0v80         -8.81        137.8        67.2     1.190
ff_hot_cm_0v90         -8.77        138.0        67.2     1.187
===================  =======  ===========  ==========  ========

headroom (full range, baseband trough, LO 2.8 GHz, core from its schematic), margins of VDS over the saturation voltage and the LO swing at the switch gates:

===================  =============  ===========  ===============  =============  ============
Corner               tail_margin_v  gm_margin_v  switch_margin_v  sink_margin_v  lo_swing_vpp
===================  =============  ===========  ===============  =============  ============
ss_cold_1v62                 0.087        0.199            0.443          0.051          0.58
ss_cold_1v98                 0.090        0.506            0.466          0.250          0.62
ff_hot_1v62                  0.164        0.226            0.422          0.117          0.47
ff_hot_1v62_rc_high          0.156        0.181            0.314          0.112          0.56
ss_cold_1v98_rc_low          0.098        0.549            0.585          0.254          0.52
tt_cold                      0.114        0.391            0.479          0.191          0.57
tt_hot                       0.138        0.340            0.408          0.181          0.53
ss_cold_cm_0v80              0.047        0.243            0.450          0.051          0.58
ss_cold_cm_0v90              0.128        0.156            0.439          0.051          0.58
ff_hot_cm_0v80               0.126        0.597            0.446          0.332          0.50
ff_hot_cm_0v90               0.209        0.508            0.440          0.332          0.50
===================  =============  ===========  ===============  =============  ============

core_headroom (same conditions, extracted core), least VDS of the core's devices from its labelled nets:

===================  ==============  ============  ================
Corner               tail_vds_min_v  gm_vds_min_v  switch_vds_min_v
===================  ==============  ============  ================
ss_cold_1v62                  0.157         0.266             0.511
ss_cold_1v98                  0.159         0.572             0.537
ff_hot_1v62                   0.262         0.320             0.495
ff_hot_1v62_rc_high           0.253         0.275             0.400
ss_cold_1v98_rc_low           0.168         0.615             0.642
tt_cold                       0.183         0.457             0.530
tt_hot                        0.237         0.433             0.499
ss_cold_cm_0v80               0.117         0.309             0.515
ss_cold_cm_0v90               0.198         0.224             0.506
ff_hot_cm_0v80                0.224         0.688             0.516
ff_hot_cm_0v90                0.307         0.601             0.512
===================  ==============  ============  ================

Sideband suppression is above 100 dB at every crossing. With no mismatch this shows only that the I and Q phasing and the balance hold, and the mismatch rows at typical hold the figures that count.

Rows at the crossings
---------------------

The crossing configuration holds the figures that these testbenches print to the rows of the sign-off configuration that bind them, with the same bounds. No figure misses a row at any crossing. signoff marks every row "met on the schematic" because the blocks around the core have no layout.

=======================  ===================  =========  ===================  =========
Row                      Limit                Worst      Where                Core
=======================  ===================  =========  ===================  =========
gain (tx_hi)             at least -8 dB       -7.17 dB   ff_hot_1v62          extracted
sideband_hi              at least 28 dB       108.3 dB   ff_hot_1v62_rc_high  extracted
sideband_lo              at least 28 dB       108.8 dB   ff_hot_1v62_rc_high  extracted
output_common_mode_hi    0.4 to 1.3 V         0.461 V    ss_cold_cm_0v90      extracted
output_common_mode_lo    0.4 to 1.3 V         1.190 V    ff_hot_cm_0v80       extracted
tail_headroom            at least 0 V         0.047 V    ss_cold_cm_0v80      schematic
transconductor_headroom  at least 0 V         0.156 V    ss_cold_cm_0v90      schematic
switch_headroom          at least 0 V         0.314 V    ff_hot_1v62_rc_high  schematic
sink_headroom            at least 0 V         0.051 V    ss_cold_cm_0v90      schematic
=======================  ===================  =========  ===================  =========

Some figures are held by no row and are recorded here:

- The low-power gain (tx_lo ``gain_db``) falls to -9.31 dB at ff_hot_1v62, -8.81 dB at ff_hot_cm_0v80 and -8.77 dB at ff_hot_cm_0v90. The gain row binds the full range only.
- The tail margin at ss_cold_cm_0v80 is 0.047 V, below the 50 mV target that the design review sets for the tail (case 3). A lower common mode moves the transconductor sources down with the gates, by 40 mV at the trough at ss_cold on the extracted core (core_headroom).
- The LO swing at the switch gates is least at ff_hot_1v62 (0.47 Vpp differential).
- Carrier suppression is 57.8 dB at worst (tx_hi at ss_cold_1v98) and at most 68.4 dB. It comes from the extracted wiring capacitance, which is not exactly symmetric between the two halves of each Gilbert cell. A copy of the tx_hi deck at tt_hot from this run, simulated by ngspice with the run's ``.spiceinit`` beside it, gives 60.5 dB as extracted and 126.6 dB with every extracted capacitor averaged over the cell's mirror images (transconductor sides exchanged with the LO phases, and LO phases with the summing nodes). Averaging only the capacitors at the LO gates, at the summing nodes or at the drains leaves it between 60 and 69 dB, so no single group accounts for it.

The design review (case 2) expected the transconductor to enter triode at 85 C and 1.62 V with high resistors, and with the baseband common mode 50 mV high. Its margin in headroom is 0.181 V at ff_hot_1v62_rc_high and 0.156 V at ss_cold_cm_0v90, and the least transconductor VDS of the extracted core at the same corners is 0.275 V and 0.224 V.
