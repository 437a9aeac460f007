Design review
=============

The architecture plan of rawiqmodulator was read before any circuit was designed, and each case below shows a way in which the plan as written, or later the design as built, would have failed. Cases 1 to 9 came from the first reading and cases 10 to 12 from a second reading of the same plan. Cases 13 to 17 came from a reading of the drawn-core and model parts of the plan, with the first circuit as built. Cases 18 to 22 came from a reading of the parts of the plan beyond the specification (every block drawn, the carrier-leakage trim, the model's fidelity and the datasheet) with the landed project, and cases 23 to 31 from a review of the drawn core, the model and the datasheet as landed. The table gives the fix carried into the design or the reason why there is none yet, and the testbench or run that covers the case. No limit of the specification was relaxed to close a case.

Severity is major where a binding row or the function of a pin would fail, or where an integrator could not design from the datasheet, moderate where most of a margin would be lost or an interface level was wrong, and minor where a margin shrank but held. Measured figures are given only in the results table.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 35 24

   * - Case
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 1
     - With 300 ohm loads, the LO buffer drives two switch gates of 55 to 65 fF each plus wiring (130 to 150 fF in all), which puts its pole at 3.2 to 4.1 GHz instead of the planned 6.6 GHz. At ss_cold in the low-power range the gate swing at 2.8 GHz falls to about 360 mVpp, and flatness_lo reaches 1.3 dB against the 1.5 dB limit.
     - moderate
     - The buffer is a limiting CML pair (nfet_01v8, W 80 um, L 0.15 um) with 175 ohm res_high_po loads 5.73 um wide and a 2.4 mA tail, of which 1.6 mA is always on and 0.8 mA is switched by range_hi. The LO is AC coupled through about 1 pF of cap_mim_m3_1. As built, gm R is about 2.3 and the pair does not limit fully, so the swing at the switch gates at 2.8 GHz is about 0.5 Vpp differential rather than I R (the design notes give the cause). Flatness still holds with margin in both ranges.
     - sweep_hi and sweep_lo at every corner (flatness_hi, flatness_lo). The separate LO buffer bench of the plan was not built. The headroom bench prints the switch-gate swing at 2.8 GHz (lo_swing_vpp) in the full range only, and no row holds it.
   * - 2
     - The plan placed the switch gates at 1.42 V at ss_cold, which is their low-range level. At full-range current through a 333 ohm load (high resistors, -20 C) they sit at 1.32 V, the switch common source falls to 0.55 V and the transconductor VDS reaches its saturation voltage. At 85 C and 1.62 V with high resistors, or with the baseband common mode 50 mV high, the transconductor enters triode.
     - major
     - The 175 ohm loads of case 1 are sized to keep the LO buffer drop at or below 0.23 V with high resistors from -20 to 85 C, and the headroom table of the plan was redone at full-range currents. The LO buffer gates are biased through 4.6 kohm from a resistor divider at 0.64 vdd. The divider was first set to 0.58 vdd and was raised after the headroom bench showed the LO buffer tail out of saturation at ss_cold.
     - The headroom bench at every corner, at the baseband trough with the LO at 2.8 GHz in the full range (tail_headroom, transconductor_headroom, switch_headroom, sink_headroom). The cases at 85 C, 1.62 V and high resistors and at a baseband common mode of 0.80 V and 0.90 V are crossing runs (``make crossings``), whose figures the crossing-run record gives.
   * - 3
     - The planned lvt transconductor VGS of 0.5 V at 1 mA is really 0.63 to 0.72 V at ss_cold once the slow corner, the threshold shift at -20 C and body effect are counted. Its sources then sit at 0.13 to 0.22 V, and at the baseband trough the tail VDS drops below the 0.2 V saturation voltage planned for the tails. Degeneration collapses on alternate half cycles, and tail mismatch adds to the carrier.
     - moderate
     - Each tail is split into two segments of W 300 um and L 0.5 um at 0.5 mA each, one always on and one switched by range. At 600 um per mA their saturation voltage is near 0.1 V. The transconductor pair was built as nfet_01v8_lvt at W 700 um and L 0.35 um, biased near a gm/Id of 20 instead of the planned 18 to keep VGS low. The design target is a tail VDS of at least its saturation voltage plus 50 mV at the trough.
     - The headroom bench at ss_cold at the baseband trough (tail_headroom and transconductor_headroom, which require a margin above zero at every corner). Whether the 50 mV target is met is shown in the results table. carrier_hi_mismatch and carrier_lo_mismatch cover the carrier.
   * - 4
     - Body effect (eta about 0.17 in this PDK) holds a source follower to -1.36 dB even with infinite gm. With 1 kohm of load per side and a realistic gm, the followers lose 2.0 to 2.3 dB instead of the planned 1.4 dB.
     - minor
     - The followers are budgeted at 2.2 dB, which plans the full-range gain at -3.1 dB at tt and about -4.5 dB at ss_cold against the -8 dB limit of the specification. Followers in their own p-well on deep n-well were kept in reserve and are not used. The built followers have their body at vss.
     - gain at every corner, and function_typical at tt.
   * - 5
     - In the low-power range, followers at 1 mA have about 70 ohm of output resistance, which moves their pole against 300 fF from 13 GHz down to about 7 GHz. Together with the other poles at ss_cold, flatness_lo reaches 1.25 to 1.45 dB against the 1.5 dB limit.
     - major
     - The followers are nfet_01v8_lvt at W 120 um and L 0.15 um. Each one sinks 1.25 mA always and 1.75 mA more in the full range, for an output resistance near 45 ohm in the low-power range. Flatness is budgeted at 1.1 dB per range at ss_cold. The summing node carries an estimated wire load of 20 fF a side, and its total capacitance waits for the drawn core.
     - sweep_lo at every corner (flatness_lo).
   * - 6
     - If half of the 2 kohm load is taken from each output to ground, it sinks 0.7 to 0.95 mA of DC per side. The lo_ratio then moves from 0.48 to 0.56, and the low-range followers run at twice their current, which hides case 5.
     - moderate
     - One 2 kohm resistor floats between out_p and out_n in every testbench and carries no DC.
     - The power bench prints the DC current of the load (load_dc_ua), which the load_dc row holds within 1 uA of zero at tt. It also prints lo_ratio, held by power_lo_ratio at tt.
   * - 7
     - When range_hi rises, segments that mirror 7.2 mA join the shared gate line. Charge sharing pulls the line to about 0.33 V and every tail turns off. With only 50 uA to recharge about 4 pF, the IP stays dead for about 65 ns. The planned bench only switched from high to low.
     - major
     - The reference enters a pfet_01v8 diode, and two pfet outputs at 4 iref each feed an nfet diode. This departs from the single diode of the plan. The tail density needed for a 0.1 V saturation voltage would have put about 25 pF on one shared gate line, and for that reason the LO buffer tails and follower sinks were given a line of their own with a denser mirror (100 um per mA). The Gilbert tails keep a line at 600 um per mA and L 0.5 um. Each line has a switched copy that is joined to it through a transmission gate or held at vss by an nfet, driven from a two-inverter buffer of range_hi.
     - The power bench switches range_hi high, low and high again at every corner and prints settle_lo_ns and settle_hi_ns, which the rows range_settle_lo and range_settle_hi hold to at most 50 ns.
   * - 8
     - A 300 ohm res_high_po at 2.85 um width is only 1.37 um long. Its head resistance (115 ohm with 3.7 % sigma) gives a sigma of 1.57 % per resistor, and the I/Q gain error at the worst of 16 samples reaches 0.25 to 0.35 dB against a budget of 0.2 dB.
     - moderate
     - The degeneration resistors (300 ohm) and the load resistors (175 ohm, in the summing load and in the LO buffers) are all drawn 5.73 um wide. The head resistance is then about 59 ohm and the per-resistor sigma about 0.6 %.
     - sideband_hi_mismatch and sideband_lo_mismatch (tx_hi and tx_lo, 16 samples at tt).
   * - 9
     - The plan asked for a carrier standard deviation of 1.6 % of the tail current per cell. The I and Q carriers lie 90 degrees apart and their sum follows a Rayleigh distribution. At 1.6 % the worst of 16 samples gives about 24 dB in the median case, against the 25 dB limit.
     - minor
     - The need was restated as 1.2 % per cell, and the design target was kept at 0.8 % in both ranges (the architecture plan, Matching).
     - carrier_hi_mismatch and carrier_lo_mismatch (16 samples at tt). The low-range row runs on the always-on segments alone.
   * - 10
     - The specification holds gain, flatness, sideband and carrier on extracted transistors (the specification, Binding rows), but these rows are judged only on the schematic. The signoff configuration of kind models simulates schematics, and the drawn core has no configuration of kind analog yet. Extra summing-node capacitance from layout (for example 300 fF instead of 150 fF) could take flatness_hi over 1.5 dB at ss_cold while the schematic row still passes.
     - major
     - iq_core is drawn by ``layout/iq_core.tcl`` and listed in the sign-off configuration with its layout, so every testbench runs the whole modulator with the extracted core inserted, at every corner and mismatch sample, under the same limits. A configuration of kind analog holds DRC, LVS and the row core_sideband on the drawn core alone.
     - Every locked row of the modulator, run on the extracted core, and core_sideband at every corner.
   * - 11
     - The plan promised an output common mode of about 0.7 V. The follower output sits one VGS below the summing node, which follows vdd and the range current, and the output common mode therefore moves with corner and range.
     - moderate
     - The output common mode is measured, stated and bounded rather than fixed. The port table gives 0.4 to 1.3 V over corners and ranges (the results table gives the extracted figures) and requires AC coupling at the PA driver input.
     - tx_hi and tx_lo print out_cm_v at every corner, and the rows output_common_mode_hi and output_common_mode_lo hold it between 0.4 and 1.3 V.
   * - 12
     - The port table of the plan had 50 uA sunk into the IP at iref, but the pfet pre-mirror needs the current drawn out of the pin.
     - major
     - The pin takes a pfet diode, and the external reference draws 50 uA out of iref to vss. The testbench stimulus draws the reference the same way for every bench.
     - Every testbench, through the shared stimulus. Every row depends on the bias that it sets.
   * - 13
     - The model took its gain from separate block runs, among them an AC run of the summing load with the followers. That run sees about 50 fF on the summing node, where tx_hi sees four switch drains and the extracted wiring, so the model reads 0.5 to 1.5 dB above the transistors at typical and model_agreement fails at every corner.
     - major
     - The model's gain, I/Q gain error and phase error come from short runs of the whole modulator with a DC baseband on I alone and then on Q alone (``rawiqmodulator.characterise``), through the real LO buffers, the extracted core with its summing-node capacitance, and the followers. The DC runs at three levels also give the compression, and DC runs at 1.6 and 2.8 GHz give a single pole of the gain against the LO frequency.
     - model_agreement (full range) and model_agreement_lo at every corner, within 0.05 dB of the extracted core in ``signoff run signoff/rawiqmodulator.toml``, and model_sweep_agreement, which compares the model moved along its pole with tone runs at 1.6 and 2.8 GHz at tt.
   * - 14
     - The headroom testbench probed devices inside iq_core by name and the planted circuit fault patched ``spice/iq_core.spice``. Once the core is simulated from its extraction, the devices are renumbered, the probes void the run, and the patch no longer changes what is simulated.
     - moderate
     - The device margins come from a schematic run of their own (``rawiqmodulator.schematic`` runs the headroom deck behind signoff's corner header, with the core from its schematic files), because DC margins do not depend on wire capacitance. core_headroom reads the labelled nets of the drawn core (the tail drains, the switch common sources and the summing nodes) as voltages. The circuit fault now crosses the Q LO pins on the core's instance line in ``spice/rawiqmodulator.spice``, which stays simulated.
     - The four headroom rows at every corner, the printed core_headroom figures, and the fault q_lo_crossed, caught by function_typical on the extracted core.
   * - 15
     - Extraction writes one transistor a gate finger, 292 devices in the core against 24, so one tx_hi takes several times longer and CI reaches or passes its 30 minute aim.
     - moderate
     - Measured at 196 s for tx_hi at tt on Magic's extraction, against 20 s on the schematic. The core is simulated from a netlist of the project's own with each device's fingers merged back into one instance of nf fingers and every extracted capacitor kept (30 s). No device is turned into m copies, so each keeps one mismatch draw. The time step stays at 2 ps.
     - The run time of each configuration, printed by ``.ci/run``.
   * - 16
     - Model block runs made in separate decks give the I and Q cells the same mismatch draws, so the I/Q errors and the carrier difference vanish in every sample, and a deck of other contents than tx_hi draws other values, so the model's sample is not the transistors'.
     - moderate
     - Every run of one corner and sample is made in one ngspice session that holds the whole modulator once, with the stimulus changed by alterparam and reset, and the same session runs the tone on the transistors. The session's deck has the structure of tx_hi, so its 16 samples draw the same values as tx_hi's (43.74 dB at the worst sample in both, extracted core, ``signoff run signoff/rawiqmodulator.toml``).
     - model_sideband_agreement, which holds the model's sideband suppression within 1.5 dB of the transistors' in each of the 16 samples at tt, and the evm row, which plays each ss_cold sample's own parameters.
   * - 17
     - The plan put the cost of 150 to 250 fF on the summing node at 0.5 dB at 2.8 GHz. It is 1.3 dB at 2.8 GHz and 1.1 dB at 2.4 GHz, flatness grows by 0.5 dB at 1.6 GHz, and the full-range gain at ff_hot falls to about -7.2 dB. Dropping the summing load's wire estimate also leaves the wire from the core to the follower gates counted nowhere.
     - minor
     - The extracted summing node is measured by the sumcap testbench (a 2 GHz test current injected in antiphase while the modulator runs). It reads above the planned 200 fF ceiling, and the design notes give the cause. The follower inputs carry a 10 fF estimate for the wire from the core. Full-range gain at ff_hot stays above -7.5 dB, so the deep n-well followers were not needed.
     - gain, flatness_hi and flatness_lo on the extracted core at every corner, and the sumcap figure in the results table.
   * - 18
     - The plan mirrored the trim DAC's unit current from the switched tail line nbt_sw, which the bias mirror holds at vss in the low-power range. The unit would be zero there, the trim search would see no change of the carrier with the code, and every trimmed row of the low-power range would fail with its carrier left untrimmed.
     - major
     - The DAC (``spice/trim_dac.spice``) takes its unit's reference in equal halves from nbt and nbt_sw, through replicas of 4.6 um at the tails' density, a pfet mirror and a local diode, so the unit is 0.5 uA in the full range and 0.25 uA in the low-power range and follows the tail current. The replicas add 2.3 um2 of gate to each line per DAC, about 0.8 % more on nbt_sw for both.
     - trim_carrier_lo and trim_carrier_lo_mismatch, which trim the low-power range on its own codes, the DAC configuration's rows trim_monotonic_lo and trim_full_scale_lo, and range_settle_hi with both DACs in place.
   * - 19
     - A resistive drop in a ground return is invisible to a capacitance-only extraction, yet a few millivolts between the I and Q tail sources moves the tail currents by several per cent (5 mV is about 7 %, or 0.14 dB of I/Q gain error). The plan kept capacitance-only extraction for every row. Once each cell had a return of its own, the planted layout fault, which cut the tap-strip join, would isolate nothing and go uncaught.
     - major
     - Each Gilbert cell returns its tail current over a wide vss rail along the core's bottom edge (metal 1 and metal 2, 4 um), with vss pins at both ends and at the centre, where the bias mirror's ground joins. The configuration ``signoff/iq_core_rc.toml`` simulates the core's resistance extraction (parasitics "rc", with the centre vss pin as its port) in a DC run, ``benches/core_return.sp``, which reads the transfer from the I input and then from the Q input to the summing nodes with every switch held, in both ranges. The planted layout fault ``tests/faults/q_rail_narrow.patch`` draws the Q half of the rail 0.4 um tall.
     - return_balance_hi and return_balance_lo, which hold the Q over I difference within 1 % at every corner, and the fault q_rail_narrow, caught by return_balance_hi.
   * - 20
     - One code word per cell was to serve both ranges, but the parts of the carrier scale differently between them (the transconductor offset by about 0.8, the tail mismatch through the always-on segments alone, the LO feedthrough by about 0.75 and the DAC by 0.5). Codes found in one range would leave only 37 to 42 dB in the other.
     - moderate
     - Each range is searched on its own and has its own codes, which the integrator writes together with range_hi. The trim testbench prints the carrier of each range with the other range's codes left in place (wrong_range_hi_db and wrong_range_lo_db), and the datasheet states it.
     - The trim testbench's wrong-range figures in both ranges at every corner and sample, printed and stated in the datasheet's trim table; no row holds them.
   * - 21
     - The estimates of the wires between blocks were to move into ``spice/rawiqmodulator.spice``, which is also the schematic of the top cell's LVS. LVS refuses ideal elements, so the top configuration would have failed LVS on every run.
     - moderate
     - The wire estimates are placed on the flattened nets in ``benches/wires.inc``, which only the whole modulator's decks include. The blocks' schematics carry no ideal element.
     - The LVS of each drawn block against its schematic, and the top cell's LVS.
   * - 22
     - The CI budget counted only the DRC, LVS and extraction of each configuration. The trim bench adds 25 to 65 CPU minutes, and blocks simulated from Magic's extraction with one transistor a finger put about 145 more devices into every run (about 120 s instead of 30 s a run), which would take CI to 45 to 65 minutes.
     - moderate
     - Every drawn block is simulated from a netlist merged by ``rawiqmodulator.fingers``. The trim search keeps to DC phasor runs with one tone per range, in one session held through ngspice's shared library, and one session was timed before its rows were written. The first DAC's 84 transistors made every run of the whole modulator four times slower, so the DAC was redrawn with 35 and the tone transients moved to a 5 ps step (design notes, entry Tone runs with the trim DACs).
     - The time of each configuration, printed by ``.ci/run``, against the 30 minute aim, and the CPU time of the whole run against 200 minutes.
   * - 23
     - The drawn core's nominal carrier was 60 dB below the wanted sideband, where the schematic reads above 110 dB. It came from one imbalance. In each cell drain_n carried 148.4 fF and drain_p 145.6 fF, because metal-3 straps crossed the p half only, the source straps differed in length, and the switch-row bus order (drain_p, drain_n, sum_p, sum_n) put drain_n beside sum_p. With every p/n capacitor pair set to its mean the carrier fell to 124.8 dB, and the imbalance also took 3 dB from the worst mismatch carrier.
     - major
     - Each cell is drawn so that its p and n halves are images of each other. The switch-row buses run in the order sum_p, drain_p, drain_n, sum_n, each switch row maps onto itself under a half turn with p and n exchanged, and the drain and source straps come in pairs over the same span. One sum_n bus is trimmed so that the LO couples alike into sum_p and sum_n.
     - carrier_hi_nominal and carrier_lo_nominal, which hold tx_hi and tx_lo carrier_db at 80 dB or more with no mismatch at every corner, every block from its extraction.
   * - 24
     - The Q cell returned its tail current to the core's only vss pin, on the I cell's strap, through two 0.4 um metal-1 tap strips. Solved on a resistance extraction at full-range currents, the Q tails' sources sat 59 mV above the pin and the I tails' 14.5 mV. A two-port stand-in for that return, taken from the same DC solve, took the sideband suppression of tx_hi to 28.7 dB and of tx_lo to 26.8 dB at tt with no mismatch, below the 28 dB limit. No capacitance-only run could show it.
     - major
     - Both cells return their tail current over the wide vss rail of case 19, with pins at both ends and at the centre, and no longer through tap strips.
     - return_balance_hi and return_balance_lo at every corner, as for case 19.
   * - 25
     - The summing node was 230 fF per side against the 200 fF ceiling. Of that, 38.5 fF was coupling between the sum buses and the drains, because every metal-2 bus crossed every full-height metal-1 stripe of both switch rows, and sum_p and sum_n ran side by side with 4.6 fF between them.
     - moderate
     - The output stripes of the switches carry metal 1 only near their own bus, and the common-source stripes only over the middle of the row. The bus order of case 23 keeps sum_p and sum_n apart. The switches were narrowed from 48 to 40 um, which also raised the gain.
     - summing_node_cap, which holds the sumcap figure at 200 fF or less at every corner.
   * - 26
     - The baseband and source routes were not p/n symmetric either. The bb_p route on metal 3 was 26 um longer than bb_n's (12.83 against 10.10 fF to vss), and the tail buses had different neighbours (82.7 fF to vss on source_p against 77.3 fF on source_n). These alone would hold the carrier near 80 dB.
     - moderate
     - The source straps lie at the two ends of the rows, clear of every stripe. The transconductor row is ordered so that p and n have equal centroids and equal second moments, and each side has one source stripe beside a dummy. The baseband pair is drawn at equal length between vss shields.
     - carrier_hi_nominal and carrier_lo_nominal, as for case 23.
   * - 27
     - The summing-node pins were 1 um metal-2 stubs in the middle of the core, vss was one 0.5 um stub on the I cell, and no pin lay on an edge that a follower could abut.
     - moderate
     - The core's summing, vdd, vss, LO, baseband and bias pins lie on its edges on wide metal.
     - The LVS of the assembled top cell and its row on the extracted top (``signoff/rawiqmodulator_top.toml``).
   * - 28
     - The model compresses the envelope as a whole, ``(1 - c3 |u|^2)``, which puts nothing at fLO + 3 fbb, where the transistors' largest spur lies at 150 mV (-56.5 dBc in the full range and about -40 dBc in the low-power range). It also leaves out AM-to-PM (0.23 degree from 50 to 150 mV at tt), and its cubic, fitted up to 150 mV, puts the low-range 1 dB compression point at 311 mV, where the transistors give about 280 mV.
     - major
     - Each cell is compressed on its own input with a complex third-order coefficient (kI, kQ) fitted to DC levels of 100, 200 and 300 mV, which gives the spur at fLO + 3 fbb and AM-to-PM. Being memoryless, the model reads the spur within a few dB of the transistors and not its phase (design notes, entry Counter-intermodulation of a memoryless model).
     - model_cim3_hi and model_cim3_lo at every corner, which compare the model's spur at fLO + 3 fbb with the tone runs' bin within 6 dB.
   * - 29
     - The agreement rows cannot fail on compression or on the pole. Without c3 the model still agrees to 0.002 dB, c3 = k (the wrong factor) passes at 0.116 dB, and the pole is checked at 1.6 and 2.8 GHz, where it was fitted.
     - major
     - The gain is compared at 300 mV peak in both ranges, the pole at 2.0 GHz between the frequencies where it is fitted, and the sideband over the ss_cold samples of the evm row. Each limit was set where wrong models fail it (design notes, entry Bounds of the model's own rows).
     - model_full_scale_hi (0.04 dB) and model_full_scale_lo (0.1 dB), model_sweep_agreement at 2.0 GHz (0.1 dB), and model_sideband_slow (1.5 dB) over the 16 samples at ss_cold.
   * - 30
     - The datasheet gives every row at every corner but not what an integrator designs from: the test conditions (500 ohm and 50 ohm sources, the 2 kohm and 300 fF load), output level and carrier leakage in dBm, the noise floor (4.5 nV/rtHz is about -170 dBm/Hz, or -143 dBc/Hz), C-IM3 and LO harmonics, the baseband input capacitance (about 0.8 pF), supply current in each range, the low-range gain, the operating conditions, and min, typ and max columns.
     - major
     - Open in part. The datasheet now gives the output level and the carrier leakage in dBm into the 2 kohm load, before and after the trim, C-IM3 in both ranges at every corner, and the trim DAC's step and range. The test conditions, operating conditions, noise floor in dBm/Hz, input capacitance, supply current in each range and min, typ and max columns are still to come, each naming its run.
     - Once built, the datasheet generator's inputs and its tests.
   * - 31
     - Some statements went beyond their runs. The low-range 1 dB compression point (311 mV) was the model's extrapolation past its 150 mV fit, dI and dQ were called input-referred offsets while the drawn core's nominal carrier is LO feedthrough from its wiring, the datasheet did not say that sample numbers in different rows are different draws, and the single pole was given without the span over which it was fitted.
     - moderate
     - Each figure is named for what it is and given only within its fit. The datasheet shows the model's compression only up to 150 mV and quotes its 1 dB point only where it lies within the fit, and ``make compression`` marks every level beyond the fit as an extrapolation. dI and dQ are named the carrier referred to the input, from the offsets and the LO feedthrough together. The datasheet says that the model's full-range session and tx_hi draw the same values sample by sample and that other benches and ``make mc`` do not, and it gives the pole as an empirical fit valid from 1.6 to 2.8 GHz only. The model's own descriptions say the same.
     - The datasheet generator's tests, and a reading of the datasheet once it is next generated from the sign-off runs.
