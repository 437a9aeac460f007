Crossing runs
=============

The locked corners pair slow transistors with a cold die, a low supply and high resistor and capacitor values (ss_cold), and fast transistors with a hot die, a high supply and low values (ff_hot). The crossing runs take the combinations in the table below, within the specification's ranges: a supply of 1.62 to 1.98 V, -20 to 85 C, resistors and capacitors high or low, and a baseband common mode of 0.85 V with 50 mV either way. Among them are slow and cold, fast and hot at low supply, and passives against transistors. The three shortest testbenches run at each of them once, outside CI: headroom with its core run core_headroom, tx_hi and tx_lo.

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

The target first brings every drawn block up to date (``make drawn``): a block whose layout script, schematic or the finger merge is newer than its merged netlist is drawn in Magic, extracted, and has its gate fingers merged back into one device each, so it also works from a clean clone. It then runs ``signoff sim benches/crossings.toml headroom core_headroom tx_hi tx_lo --samples 0 -j 3``, three ngspice runs at a time, each on one thread. ``CROSSING`` takes one corner or several, with commas between them, and runs only those. The 44 runs took 4 min 0 s on 8 cores (11.2 CPU minutes of user time), with every block already drawn. Each run leaves its deck and log under ``build/signoff/crossings.sim.headroom+core_headroom+tx_hi+tx_lo/spec``, beside ``table.md``. The target ends with a non-zero status when a run fails or a row below is missed.

Results
-------

Every figure below is from one whole run of ``make crossings`` on this tree on 2026-12-21, with the low-power range's switched degeneration and both trim DACs in place, and every block simulated from its extracted layout: the LO buffers, the core (both Gilbert cells and the summing load), the followers, the bias mirror and the trim DACs are each drawn by their own script in ``layout/``, extracted by signoff and merged back into one device per schematic device, with every extracted capacitor kept. The wires between the blocks are estimates on the modulator's flattened nets (``benches/wires.inc``), among them 3 fF at each follower input and 5 fF at each switch-gate input of the core.

The headroom testbench takes the core from its schematic files, which hold no wiring capacitance, because the core's extraction is flat and its device probes would find nothing. The other blocks' devices keep their schematic names in the merged extraction and are probed there. core_headroom reads the core's drain and source voltages from its labelled nets on the extraction.

tx_hi (full range, LO 2.4 GHz, 40 MHz tone, every block extracted, both trim DACs at code zero):

===================  ========  ===========  ==========  ========  ========
Corner               gain_db   sideband_db  carrier_db  cim3_db   out_cm_v
===================  ========  ===========  ==========  ========  ========
ss_cold_1v62            -2.98        115.2        87.7      62.0     0.466
ss_cold_1v98            -2.44        112.2        86.7      65.9     0.795
ff_hot_1v62             -7.15        119.0        92.9      51.3     0.672
ff_hot_1v62_rc_high     -5.82        115.7        89.9      58.6     0.595
ss_cold_1v98_rc_low     -3.51        112.6        91.1      51.8     0.870
tt_cold                 -3.17        111.8        88.9      58.0     0.723
tt_hot                  -5.14        116.8        91.0      55.5     0.726
ss_cold_cm_0v80         -2.82        115.5        87.9      62.5     0.473
ss_cold_cm_0v90         -3.06        115.0        87.8      60.3     0.462
ff_hot_cm_0v80          -6.44        118.5        92.5      51.3     1.010
ff_hot_cm_0v90          -6.52        118.4        92.4      51.8     1.004
===================  ========  ===========  ==========  ========  ========

tx_lo (low-power range, same stimulus, every block extracted):

===================  ========  ===========  ==========  ========  ========
Corner               gain_db   sideband_db  carrier_db  cim3_db   out_cm_v
===================  ========  ===========  ==========  ========  ========
ss_cold_1v62            -7.93        105.7        89.7      48.8     0.665
ss_cold_1v98            -7.40        105.1        89.0      49.1     0.999
ff_hot_1v62            -12.03        108.8        94.2      46.7     0.851
ff_hot_1v62_rc_high    -10.50        105.7        90.9      51.3     0.811
ss_cold_1v98_rc_low     -8.64        106.6        93.2      45.3     1.037
tt_cold                 -8.11        105.4        90.7      48.0     0.905
tt_hot                 -10.41        107.1        92.9      48.9     0.931
ss_cold_cm_0v80         -7.86        105.9        90.0      48.2     0.667
ss_cold_cm_0v90         -7.96        105.6        89.6      49.1     0.662
ff_hot_cm_0v80         -11.43        108.6        93.9      46.9     1.190
ff_hot_cm_0v90         -11.43        108.5        93.8      47.5     1.187
===================  ========  ===========  ==========  ========  ========

headroom (full range, baseband trough, LO 2.8 GHz, core from its schematic, the other blocks extracted), margins of VDS over the saturation voltage and the LO swing at the switch gates:

===================  =============  ===========  ===============  =============  ============
Corner               tail_margin_v  gm_margin_v  switch_margin_v  sink_margin_v  lo_swing_vpp
===================  =============  ===========  ===============  =============  ============
ss_cold_1v62                 0.090        0.188            0.522          0.054          0.64
ss_cold_1v98                 0.094        0.495            0.556          0.254          0.68
ff_hot_1v62                  0.165        0.199            0.466          0.118          0.48
ff_hot_1v62_rc_high          0.159        0.155            0.394          0.115          0.60
ss_cold_1v98_rc_low          0.100        0.534            0.627          0.256          0.54
tt_cold                      0.117        0.378            0.537          0.194          0.60
tt_hot                       0.141        0.313            0.482          0.183          0.55
ss_cold_cm_0v80              0.050        0.232            0.528          0.054          0.64
ss_cold_cm_0v90              0.132        0.144            0.517          0.054          0.64
ff_hot_cm_0v80               0.127        0.568            0.492          0.333          0.50
ff_hot_cm_0v90               0.211        0.480            0.486          0.333          0.50
===================  =============  ===========  ===============  =============  ============

core_headroom (same conditions, extracted core), least VDS of the core's devices from its labelled nets:

===================  ==============  ============  ================
Corner               tail_vds_min_v  gm_vds_min_v  switch_vds_min_v
===================  ==============  ============  ================
ss_cold_1v62                  0.161         0.255             0.599
ss_cold_1v98                  0.165         0.561             0.633
ff_hot_1v62                   0.264         0.293             0.558
ff_hot_1v62_rc_high           0.257         0.248             0.501
ss_cold_1v98_rc_low           0.171         0.600             0.694
tt_cold                       0.187         0.444             0.598
tt_hot                        0.240         0.406             0.587
ss_cold_cm_0v80               0.121         0.298             0.603
ss_cold_cm_0v90               0.202         0.212             0.596
ff_hot_cm_0v80                0.226         0.660             0.581
ff_hot_cm_0v90                0.310         0.572             0.577
===================  ==============  ============  ================

Sideband suppression is above 100 dB at every crossing. With no mismatch this shows only that the I and Q phasing and the balance hold, and the mismatch rows at typical hold the figures that count.

Rows at the crossings
---------------------

The crossing configuration holds the figures that these testbenches print to the rows of the sign-off configuration that bind them, with the same bounds. No figure misses a row at any crossing. At ss, 1.62 V, -20 C with low resistors and capacitors, which the table does not include, cim3_lo fails its 45 dB row.

=======================  ===================  =========  ===================
Row                      Limit                Worst      Where
=======================  ===================  =========  ===================
gain (tx_hi)             at least -8 dB       -7.15 dB   ff_hot_1v62
sideband_hi              at least 28 dB       111.8 dB   tt_cold
sideband_lo              at least 28 dB       105.1 dB   ss_cold_1v98
carrier_hi_nominal       at least 80 dB       86.7 dB    ss_cold_1v98
carrier_lo_nominal       at least 80 dB       89.0 dB    ss_cold_1v98
cim3_hi                  at least 45 dB       51.3 dB    ff_hot_1v62
cim3_lo                  at least 45 dB       45.3 dB    ss_cold_1v98_rc_low
output_common_mode_hi    0.4 to 1.3 V         0.462 V    ss_cold_cm_0v90
output_common_mode_lo    0.4 to 1.3 V         1.190 V    ff_hot_cm_0v80
tail_headroom            at least 0 V         0.050 V    ss_cold_cm_0v80
transconductor_headroom  at least 0 V         0.145 V    ss_cold_cm_0v90
switch_headroom          at least 0 V         0.394 V    ff_hot_1v62_rc_high
sink_headroom            at least 0 V         0.055 V    ss_cold_1v62
=======================  ===================  =========  ===================

Some figures are held by no row and are recorded here:

- The low-power gain (tx_lo ``gain_db``) falls to -12.03 dB at ff_hot_1v62 and -11.43 dB at ff_hot_cm_0v80 and ff_hot_cm_0v90, because the low-power range's degeneration trades about 3 dB of gain for its counter-intermodulation. The gain row binds the full range only.
- The low-power range's counter-intermodulation is least of the crossings in the table at ss_cold_1v98_rc_low (45.3 dB), where the high supply and low resistors give the lowest degeneration against the tail current, 0.3 dB above the row.
- The full-range gain at ff_hot_1v62 is -7.15 dB, above the -7.5 dB at which the plan moves the followers into their own p-well on deep n-well, so that lever was not needed.
- The tail margin at ss_cold_cm_0v80 is 0.050 V, at the 50 mV target that the design review sets for the tail (case 3). A lower common mode moves the transconductor sources down with the gates, by 40 mV at the trough at ss_cold on the extracted core (core_headroom).
- The LO swing at the switch gates is least at ff_hot_1v62 (0.48 Vpp differential).

The design review (case 2) expected the transconductor to enter triode at 85 C and 1.62 V with high resistors, and with the baseband common mode 50 mV high. Its margin in headroom is 0.155 V at ff_hot_1v62_rc_high and 0.145 V at ss_cold_cm_0v90, and the least transconductor VDS of the extracted core at the same corners is 0.248 V and 0.212 V.
