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

The target runs ``signoff sim benches/crossings.toml headroom core_headroom tx_hi tx_lo --schematic --samples 0 -j 3``, three ngspice runs at a time, each on one thread. ``CROSSING`` takes one corner or several, with commas between them, and runs only those. The whole set of 44 runs took 3 min 28 s. Each run leaves its deck and log under ``build/signoff/crossings.sim.headroom+core_headroom+tx_hi+tx_lo/spec``, beside ``table.md``. The target ends with a non-zero status when a run fails or a row below is missed.

Results
-------

Every figure below is from the schematic (transistors with junction areas and estimated wire loads, no layout), from one run of ``make crossings``. The core runs from its schematic even where its layout has been extracted.

tx_hi (full range, LO 2.4 GHz, 40 MHz tone):

===================  =======  ===========  ==========  ========
Corner               gain_db  sideband_db  carrier_db  out_cm_v
===================  =======  ===========  ==========  ========
ss_cold_1v62           -2.81        116.3       121.7     0.466
ss_cold_1v98           -2.38        114.3       114.2     0.795
ff_hot_1v62            -6.75        132.3       139.4     0.672
ff_hot_1v62_rc_high    -5.39        106.5       106.6     0.595
ss_cold_1v98_rc_low    -3.39        140.7       136.3     0.870
tt_cold                -3.13        134.2       130.9     0.723
tt_hot                 -4.90        123.6       125.6     0.726
ss_cold_cm_0v80        -2.67        116.6       121.4     0.473
ss_cold_cm_0v90        -2.87        115.9       122.2     0.461
ff_hot_cm_0v80         -6.25        139.0       132.2     1.010
ff_hot_cm_0v90         -6.30        138.9       132.2     1.004
===================  =======  ===========  ==========  ========

tx_lo (low-power range, same stimulus):

===================  =======  ===========  ==========  ========
Corner               gain_db  sideband_db  carrier_db  out_cm_v
===================  =======  ===========  ==========  ========
ss_cold_1v62           -4.45        115.7       128.7     0.665
ss_cold_1v98           -3.97        116.6       118.5     1.000
ff_hot_1v62            -8.94        137.2       133.6     0.851
ff_hot_1v62_rc_high    -6.98        108.3       108.9     0.812
ss_cold_1v98_rc_low    -5.60        138.0       131.9     1.037
tt_cold                -4.93        133.4       133.0     0.905
tt_hot                 -7.03        124.6       130.5     0.931
ss_cold_cm_0v80        -4.45        115.7       128.9     0.667
ss_cold_cm_0v90        -4.44        115.6       128.4     0.663
ff_hot_cm_0v80         -8.48        145.6       137.1     1.190
ff_hot_cm_0v90         -8.44        145.5       137.1     1.187
===================  =======  ===========  ==========  ========

headroom (full range, baseband trough, LO 2.8 GHz), margins of VDS over the saturation voltage and the LO swing at the switch gates:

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

core_headroom (same conditions), least VDS of the core's devices from its labelled nets:

===================  ==============  ============  ================
Corner               tail_vds_min_v  gm_vds_min_v  switch_vds_min_v
===================  ==============  ============  ================
ss_cold_1v62                  0.158         0.264             0.508
ss_cold_1v98                  0.161         0.569             0.536
ff_hot_1v62                   0.263         0.319             0.491
ff_hot_1v62_rc_high           0.254         0.273             0.396
ss_cold_1v98_rc_low           0.169         0.614             0.639
tt_cold                       0.185         0.455             0.528
tt_hot                        0.238         0.431             0.496
ss_cold_cm_0v80               0.118         0.307             0.513
ss_cold_cm_0v90               0.199         0.222             0.504
ff_hot_cm_0v80                0.225         0.686             0.512
ff_hot_cm_0v90                0.308         0.599             0.508
===================  ==============  ============  ================

Sideband and carrier suppression are above 100 dB at every crossing. With no mismatch these figures show only that the I and Q phasing and the balance hold, and the mismatch rows at typical hold the figures that count.

Rows at the crossings
---------------------

The crossing configuration holds the figures that these testbenches print to the rows of the sign-off configuration that bind them, with the same bounds. No figure misses a row at any crossing.

=======================  ===================  =========  ===================
Row                      Limit                Worst      Where
=======================  ===================  =========  ===================
gain (tx_hi)             at least -8 dB       -6.75 dB   ff_hot_1v62
sideband_hi              at least 28 dB       106.5 dB   ff_hot_1v62_rc_high
sideband_lo              at least 28 dB       108.3 dB   ff_hot_1v62_rc_high
output_common_mode_hi    0.4 to 1.3 V         0.461 V    ss_cold_cm_0v90
output_common_mode_lo    0.4 to 1.3 V         1.190 V    ff_hot_cm_0v80
tail_headroom            at least 0 V         0.047 V    ss_cold_cm_0v80
transconductor_headroom  at least 0 V         0.156 V    ss_cold_cm_0v90
switch_headroom          at least 0 V         0.314 V    ff_hot_1v62_rc_high
sink_headroom            at least 0 V         0.051 V    ss_cold_cm_0v90
=======================  ===================  =========  ===================

Some figures are held by no row and are recorded here:

- The low-power gain (tx_lo ``gain_db``) falls to -8.94 dB at ff_hot_1v62, -8.48 dB at ff_hot_cm_0v80 and -8.44 dB at ff_hot_cm_0v90. The gain row binds the full range only.
- The tail margin at ss_cold_cm_0v80 is 0.047 V, below the 50 mV target that the design review sets for the tail (case 3). A lower common mode moves the transconductor sources down with the gates, by 41 mV at the trough at ss_cold.
- The LO swing at the switch gates is least at ff_hot_1v62 (0.47 Vpp differential).

The design review (case 2) expected the transconductor to enter triode at 85 C and 1.62 V with high resistors, and with the baseband common mode 50 mV high. Its margin is 0.181 V at ff_hot_1v62_rc_high and 0.156 V at ss_cold_cm_0v90.
