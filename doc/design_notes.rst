Design notes
============

Each entry is a failure met while the modulator was brought up, first as schematic transistors and then with its drawn core, with its cause and its fix. Figures in the entries before the first layout entry are from schematic runs of ``signoff sim`` on the named bench and corner. Figures in the layout entries are from the extracted core, unless stated otherwise.

Transconductor gate-source voltage above the plan
-------------------------------------------------

A DC sweep of nfet_01v8_lvt at W 350 um and L 0.5 um, with its source at 0.2 V and 1 mA of drain current, gave a gate-source voltage of 0.62 V at tt, against the 0.5 V that the headroom plan assumed. With the baseband at 0.85 V this left the tail with about 0.19 V at the trough, close to the 0.155 V saturation voltage of a W 300 um, L 1 um tail.

Cause: body effect at the raised source and a moderate-inversion bias (gm/Id near 16).

Fix: the pair was widened to W 700 um at L 0.35 um (gm/Id near 20, 37 mV less gate-source voltage) and the tail segments were moved to L 0.5 um at 600 um per mA, which gives a saturation voltage near 0.1 V. The headroom bench then reads a tail margin of 0.086 V at ss_cold.

LO buffer tail out of saturation at ss_cold
-------------------------------------------

The headroom bench at ss_cold read a sink margin of -10 mV. The LO buffer tails sat at 0.133 V, below their saturation voltage.

Cause: the gate bias divider sat at 0.58 vdd, which is 0.95 V at 1.62 V, and the LO pair's gate-source voltage at 1.2 mA is 0.82 V at ss and -20 C.

Fix: the divider was moved to 0.64 vdd (1.04 V at 1.62 V). The sink margin at ss_cold is now 0.05 V, and the LO buffer output still sits high enough above the gates for the pair to stay saturated.

Range switching never settled at ss_cold
----------------------------------------

At ss_cold the power bench failed with no settled supply current after range_hi rose: 75 ns after the edge the current was still rising. The switched gate lines lagged the main lines by 60 mV after 30 ns.

Cause: the transmission gates that join the switched segments to their gate line pass about 0.8 V. At 1.62 V and -20 C both the nfet (source at 0.8 V) and the pfet (n-well at vdd, so 0.8 V of reverse body bias) are near threshold there, and the 4 um devices were hundreds of kilohms against several picofarads of segment gates.

Fix: the gates were widened (nfet 20 um, pfet 40 um) and each pfet was given an n-well of its own tied to the line, which removes its body effect. settle_hi_ns at ss_cold fell to 31 ns, and the full-range power after the return is within 0.1 % of its value before the low-range interval.

One gate line would have been too slow
--------------------------------------

The plan used one nfet diode at 4 iref for every tail and sink. At the density that the Gilbert tails need for a 0.1 V saturation voltage (600 um per mA at L 0.5 um), the LO buffer tails and follower sinks would have added about 25 pF to that line, and its recovery after range_hi rises would have run to several tens of nanoseconds.

Fix: the pfet pre-mirror feeds two diodes at 4 iref each. The tail line keeps the low-saturation density for the Gilbert tails, and the sink line serves the LO buffer tails and follower sinks at 100 um per mA, where they have headroom to spare. The extra 200 uA costs 0.36 mW.

LO swing at the switch gates below plan
---------------------------------------

The headroom bench prints 0.54 Vpp differential at the switch gates at 2.8 GHz at tt, against the 0.84 Vpp of a fully limiting buffer.

Cause: the coupling capacitor and the pair's gate capacitance divide the 400 mVpp input down to about 0.35 Vpp, gm R is about 2.3, so the pair does not limit fully, and the output pole of 175 ohm against about 190 fF of switch gates, drains and wiring lies near 4.8 GHz.

Fix: none yet. Flatness is 0.52 dB in the full range and 0.54 dB in the low-power range at the worst corner, against 1.5 dB, so the swing is left as it is for this cut and will be reviewed with the drawn core's capacitance.

Latch-up taps too far from the 25 um fingers
--------------------------------------------

The first drawing of iq_core had one p-tap strip in each channel between device rows. Magic's full rules reported 304 errors of LU.2 (N-diffusion more than 15 um from a P-tap) in the middle of the transconductor and tail rows.

Cause: the fingers are 25 um tall, so a strip midway in a wide channel leaves the centre of the row just over 15 um from the nearest tap.

Fix: the strips were moved to within 1.25 um of the gate bars of each 25 um row (``layout/iq_core.tcl``, the taps list). Magic and the kit's KLayout deck then read zero errors.

Q cell tied to vss through the substrate only
---------------------------------------------

After the first clean DRC, ``signoff run signoff/iq_core.toml --only drc,lvs`` failed LVS with "the device at (18.35, 20.845) reaches the rest of its net only through the well or substrate". netgen had matched, because Magic merges the two substrate taps into one net.

Cause: each Gilbert cell's tap strips and vss bars end at the cell's edge, and the vss pin is on the I cell's strap. The Q cell, a mirrored copy of the same cell, reached vss only through the substrate.

Fix: the two lowest tap strips are joined across the centre line in metal 1 in the top cell. The planted layout fault removes exactly that join and is caught by lvs.

Extracted core ten times slower than the schematic
--------------------------------------------------

Magic extracts each gate finger as its own transistor, so the core grew from the 24 devices of its schematic to 292 (288 fingers and the four resistors). One tx_hi at tt took 196 s on that extraction against 20 s with the core from its schematic (``signoff sim signoff/rawiqmodulator.toml tx_hi --corner tt``, with ``-D merged_core=`` for Magic's own extraction and ``--schematic`` for the schematic), which would have put CI far past its 30 minute aim.

Fix: ``rawiqmodulator.fingers`` merges the parallel fingers of each device (same gate, bulk, model, length and the same two nets) back into one instance of ``nf`` fingers with the summed width, areas and perimeters, and keeps every capacitor of the extraction. The configurations simulate this netlist (``extracted``), and signoff checks it against the schematic. The same tx_hi takes 30 s on it and reads -4.401 dB against -4.422 dB on Magic's extraction, with sideband and carrier within 1.6 dB of it at levels above 58 dB. The maximum time step stays at 2 ps, because the CI budget holds without the coarser step.

Summing node above the planned 200 fF
-------------------------------------

The ``sumcap`` testbench injects a 2 GHz test current into the summing nodes in antiphase while the modulator runs, and reads the capacitance per side from the admittance. On the extracted core at tt it reads 230 fF against the plan's ceiling of 200 fF (``signoff sim signoff/rawiqmodulator.toml sumcap --corner tt``).

Cause: the extraction puts 52 fF of wiring on sum_p, of which 38 fF is coupling from the switch drain stripes to their source stripes and buses (the transconductor drain nodes) inside the interleaved switch rows. An estimate from the device sizes, not a run, gives the rest: about 30 fF for each of the four switch drains per side with their gate overlap, and about 55 fF for the follower gate.

Fix: none. The consequence was checked instead: full-range gain at ff_hot is -6.69 dB on the extracted core, 1.3 dB inside the limit and above the -7.5 dB at which the plan moves the followers into their own p-well on deep n-well, and the flatness rows hold. The wire estimate at the follower inputs was set at 10 fF per side for the wire from the core's summing pins to the follower gates (about 30 um of metal), in place of the 20 fF that summing_load carried for all of its wiring.

Probes of the drawn core from the top of the deck only
------------------------------------------------------

The first labelled-net headroom deck probed ``v(xdut.xcore.xi.source_p)``. On the extracted core the run was void, because signoff renames probes of an extracted cell's nets only where that cell's instance begins the path.

Fix: ``benches/open_top.inc`` wires the modulator's five blocks in the deck itself, exactly as ``spice/rawiqmodulator.spice`` does, after the shared sources of ``benches/sources.inc``. core_headroom and sumcap use it and probe ``v(xcore.xi.source_p)`` and the summing nodes. Every other testbench keeps the modulator as one instance.

Mismatch draws of the extracted core
------------------------------------

Magic extracts each gate finger as a transistor of the finger's width. The kit's nfet models scale the threshold mismatch by 1/sqrt(l w mult), so each finger of an unmerged extraction would take its own draw at the finger's area. The 28 draws of a transconductor then average to the spread of one device of the full width, but the sample is not the schematic's. The merged netlist that is simulated has exactly one instance, of nf fingers and the full width, for each schematic device, so every device takes one draw, as in the schematic. The only copies are the trim DAC's, written with m and mult in the schematic and in the merged netlist alike (entry Bits of unequal width at the corners). The dummies of each device type merge into one instance with every terminal on vss.

The sample numbers of the two netlists are not the same draws, because ngspice draws in the order of the instances and the merged netlist lists them in another order. The worst of the 16 samples at tt compares as follows (``signoff run signoff/rawiqmodulator.toml`` for the extracted core, ``signoff sim signoff/rawiqmodulator.toml tx_hi tx_lo --schematic`` with the same 16 samples for the schematic):

=====================  =========  =========
Row                    Schematic  Extracted
=====================  =========  =========
sideband_hi_mismatch   44.1 dB    43.7 dB
sideband_lo_mismatch   45.2 dB    44.8 dB
carrier_hi_mismatch    36.3 dB    33.2 dB
carrier_lo_mismatch    36.0 dB    36.9 dB
=====================  =========  =========

The sideband figures agree within 0.4 dB. The full-range carrier is 3 dB lower on the extraction in its worst sample (sample 2 in both netlists). The extracted core has a carrier of its own of about 60 dB below the wanted sideband with no mismatch at all (tx_hi at tt reads 59.9 dB), from the small asymmetry of the wiring between the two halves of each cell, and this adds to the mismatch carrier in some samples and subtracts in others. Every row keeps at least 8 dB of margin.

LO coupling capacitors charged at the LO's peak
-----------------------------------------------

The first DC-baseband run of the model (I at 150 mV, 10 ns, in a copy of the session deck run by hand beside signoff's ``.spiceinit``, extracted core) showed the output at the LO rising from 40 to 90 mV over 10 ns, and the differential LO at the switch gates rising with it from 199 to 299 mV with a time constant near 4 ns.

Cause: the I LO sources are cosines, so the operating point before the transient was taken with them at their peak. The LO buffer's 1 pF coupling capacitors were charged 100 mV away from their steady state on each side, and that error bled away through the 4.6 kohm gate bias resistors, with the buffer driven off balance until it had.

Fix: ``benches/sources.inc`` puts a step source in series with each I LO source, at minus the LO's starting value before the transient and zero from 1 ps on, so the operating point is taken at the LO's mean. The output then settles to within 0.03 % of its final amplitude in 4 ns, and each DC run of the model lasts 3 ns plus four LO periods. The tone benches measure from 50 ns on, so their figures did not move (tx_hi at tt reads -4.4011 dB before and after). The headroom testbench, however, measures from 5 to 6 ns, and had read its switch margin and LO swing while the I buffer was still settling. With the step in place the switch margin reads 0.505, 0.516 and 0.479 V at tt, ss_cold and ff_hot against 0.448, 0.443 and 0.443 V before, and the LO swing at 2.8 GHz 0.58, 0.64 and 0.51 Vpp against 0.55, 0.58 and 0.50 Vpp (``signoff run signoff/rawiqmodulator.toml``). The crossing record keeps the figures of its own, earlier run.

The model's I/Q balance read across levels
------------------------------------------

The first cut of ``rawiqmodulator.characterise`` took the I cell's response as the mean over its three DC levels (50, 100 and 150 mV), each divided by its compression, and compared it with the Q cell at 150 mV. At tt with no mismatch the model read a phase error of 0.125 degrees and a sideband suppression of 59.2 dB, where the transistors' tone run in the same session read 129.8 dB (``signoff sim signoff/rawiqmodulator.toml model --corner tt --samples 0``).

Cause: the cell's phase moves with its input level (AM to PM conversion), and the mean over three levels is not the phase at 150 mV.

Fix: the I and Q cells are compared at the same 150 mV level, where compression and its phase shift cancel in their ratio. The lower levels serve only the compression fit. The same run then reads a phase error of 0.002 degrees and a gain error of 0.01 % (85.6 dB). That residue is below every mismatch sample's image by 20 dB or more.

Compression of the envelope against each cell's own
---------------------------------------------------

With c3 taken as the cell's DC compression k (the gain falling as 1 - k a^2 with the DC level a), the model read the low-power range 0.116 dB below the transistors at tt, where k is 1.5 per square volt (``signoff sim signoff/rawiqmodulator.toml model_lo --corner tt --samples 0``, model against the extracted core).

Cause: each Gilbert cell compresses on its own input. A tone on both cells has a constant envelope, and a cubic term on a sine lowers the fundamental by 3k/4 of the amplitude squared, not by k.

Fix: the model's c3 is 3k/4, so the tone sees the cells' own compression. The same comparison reads 0.04 dB (the same command, and 0.042 dB in ``signoff run signoff/rawiqmodulator.toml``). For a 16-QAM record, whose envelope varies, the model puts the compression on the envelope rather than on I and Q apart, which the EVM figure accepts as a modelling difference.

Held switches for the noise estimate
------------------------------------

ngspice has no periodic noise analysis, so the output noise is an estimate from .noise with the switching quads held in each state. The LO buffers are AC coupled, so no DC level at the LO pins can steer them. The model's deck instead places a pair of ideal current sources at the outputs of each LO buffer (``xdut.lbi_p`` and the other three, reached by their flattened names), which moves the switch gates to where the LO peak puts them while keeping the buffer's own 155 ohm output resistance on them. The session first measures the LO peak at the gates in the DC run with both inputs at their common mode (0.290 V at tt, full range, extracted core, ``signoff sim signoff/rawiqmodulator.toml model --corner tt --samples 0``) and the buffer's output resistance with a 1 mA test pair, then holds each of the four gate states at that peak and takes one .noise point at 2.36 GHz. The four densities are averaged in power. The current sources carry zero in every other run of the session. The estimate counts the noise of every device at 2.36 GHz through the held network. It misses the folding of baseband noise by the LO harmonics, and the noise of the switches in transit.

Bounds of the model's own rows
------------------------------

The row model_sideband_agreement holds the model's sideband suppression within 1.5 dB of the transistors' in each of the 16 samples at tt. The model's I/Q balance comes from DC runs and the transistors' image from a 40 MHz tone, and in the nominal run their difference leaves a residue near 86 dB below the wanted sideband. In the best of the 16 samples (66 dB) that residue moves the image by up to 0.9 dB, so 1.5 dB leaves room for it. A model that lost its phase error or its gain error reads several dB apart in most samples. On the first 16-sample run the largest difference was 0.73 dB (``signoff sim signoff/rawiqmodulator.toml model --corner tt --samples 16``).

The row model_sweep_agreement first held the model's SSB gain at LO 1.6 and 2.8 GHz, where the pole is fitted, so it checked the fit and not a prediction. It now holds the gain at 2.0 GHz, moved along the pole, against a tone run at 2.0 GHz, at every corner. The model reads 0.007, 0.014 and 0.002 dB from the transistors at tt, ss_cold and ff_hot, and without its pole 0.29, 0.33 and 0.29 dB, so the limit was tightened from 0.25 to 0.1 dB (``signoff sim signoff/rawiqmodulator.toml model_sweep --corner CORNER --samples 0``, model against the extracted blocks, for this and the next paragraphs).

The rows model_full_scale_hi and model_full_scale_lo compare the SSB gain with a 300 mV peak differential tone, the top of the compression fit. Two wrong models were tried on the same runs: one that takes each cell's DC k as the compression of the envelope (the gain falling as 1 - k A^2 rather than 1 - (3/4) k A^2), and one without compression. All figures are the model's gain less the transistors', in dB:

=================  ===========  =============  ================
Run                Model        k on envelope  No compression
=================  ===========  =============  ================
full range, tt     -0.021       -0.088         +0.176
full range, ss     -0.022       -0.058         +0.085
full range, ff     -0.017       -0.119         +0.286
low-power, tt      -0.033       -0.533         +1.315
low-power, ss      -0.030       -0.498         +1.245
low-power, ff      -0.033       -0.561         +1.383
=================  ===========  =============  ================

The full range compresses by only about 0.2 dB at 300 mV, so a limit of 0.1 dB would pass both wrong models at ss_cold. Its row is held at 0.04 dB and the low-power range's at 0.1 dB, and both wrong models fail at every corner. About 0.02 dB of the model's own difference is already present with the 150 mV tone (model_agreement), and comes from the 40 MHz tone against DC runs rather than from compression.

The rows model_cim3_hi and model_cim3_lo compare the wanted sideband over the spur at fLO + 3 fbb with a 150 mV tone, where the model reads 2.9, 4.5 and 1.4 dB more spur than the transistors in the full range at tt, ss_cold and ff_hot, and 1.5, 1.8 and 0.8 dB in the low-power range. The limit of 6 dB fails a model without the spur (such as the compression of the envelope), a spur of 3k/4 rather than k/4, and a doubled k (7.2 to 10.5 dB), but not a halved k (1.6 to 5.4 dB), because the transistors' spur already lies below the model's. The entry Counter-intermodulation of a memoryless model gives the cause.

The row model_sideband_slow holds the sideband agreement of the row model_sideband_agreement over the 16 samples at ss_cold from which the evm row takes its parameters, with the tone run in the qam16 testbench's session. The largest difference was 0.91 dB, in sample 11 (``signoff sim signoff/rawiqmodulator.toml qam16 qam16_lo --corner ss_cold --samples 16``). The row model_sideband_agreement read 1.32 dB at its worst, in sample 11 at tt, on the model with its cells' own k (``signoff sim signoff/rawiqmodulator.toml model --corner tt --samples 16``).

The second circuit fault
------------------------

The fault q_lo_tail_always_on wires the Q LO buffer's switched tail segment to the always-on sink line in ``spice/rawiqmodulator.spice``. In the full range nothing changes, because both lines are on. In the low-power range the Q buffer keeps 2.4 mA of tail current while the I buffer drops to 1.6 mA, so the Q switches see a larger LO swing than the I switches. On tx_lo the sideband suppression falls to 24.0, 26.7 and 21.2 dB at tt, ss_cold and ff_hot (``signoff sim signoff/rawiqmodulator.toml tx_lo`` on a patched copy), and the model's low-range parameters at tt move to a gain error of -11.0 % and a phase error of 2.9 degrees, from which the model reads 24.0 dB against the transistors' 24.0 dB in the same session. Two fault entries plant it: one is caught by the locked row sideband_lo and the other by the model's own row model_sideband_lo.

Nominal carrier of the drawn core
---------------------------------

The first drawn core read a carrier 60 dB below the wanted sideband with no mismatch at all (tx_hi at tt), where the schematic reads above 110 dB.

Cause: the two common-source nodes of each switch pair (drain_p and drain_n) carry a ripple at twice the LO, and any difference between their capacitances turns part of it into a current at the LO. drain_n carried 2.85 fF more than drain_p. The m3 straps from the quad to the transconductor buses crossed the p half only, the source straps had unequal lengths, and the switch rows ran their buses in the order drain_p, drain_n, sum_p, sum_n, which put drain_n beside sum_p.

Fix: ``layout/iq_core.tcl`` was redrawn so that the p and n halves of each cell mirror each other. Each switch row runs sum_p, drain_p, drain_n and sum_n, and holds its two switches of one phase side by side (1 1 3 3 and 4 4 2 2), so the row is its own image under a half turn with p and n swapped, and the two switches on each common-source node sit diagonally across the rows. The drain straps of each pair span the same buses, each over the centre stripe of a transconductor segment of its own side, at mirror positions about the quad's centre. The transconductor pattern was chosen so that the four segments there read n n p p, with equal centroids and second moments for p and n. The baseband pair runs at equal length between two vss shields. The extracted p and n halves then differ by 0.13 fF on the drain nodes, 0.15 fF on the sources and 0.24 fF on the baseband lines (sums of the merged netlist's capacitors, excluding the capacitor between the pair).

That alone gave 78.2 dB. The remaining cause was the LO's coupling into the summing nodes: the rows saw unequal surroundings (the gm row below the first, the top tap above the second), so (C(lo_p, sum_p) - C(lo_p, sum_n)) - (C(lo_n, sum_p) - C(lo_n, sum_n)) was -0.026 fF, and a copy of the merged netlist with those four capacitors set to their mean read 84.2 dB. The second row's sum_n bus now starts 0.2 um short of the row's LO joint (``trim_reach``), which brings that difference to 0.001 fF. Moving all four summing buses out to the centre instead changed it by only 0.002 fF and added 1.3 fF to sum_p, and was dropped. The rows carrier_hi_nominal and carrier_lo_nominal hold the result at 80 dB or more.

Source stripes beside the transconductor dummies
------------------------------------------------

With the row p n n p seven times over, both ends of the transconductor row are p segments, so both dummies face a source_p stripe. source_p carried 4.8 fF more than source_n to vss. The row is now pnnp npnp ppnn npnp pnnp nppn nppn, which starts with p and ends with n, keeps equal centroids and second moments, and brings the difference to 0.15 fF. The source straps from the tail buses to the transconductor buses were also moved to the two ends of the rows, where they cross no device stripe, because over the row they coupled each side's source to the other side's drain.

Transconductor dummies with gate contacts at both ends
------------------------------------------------------

Giving the dummies gate contacts at both ends, so that both gate bars would pass a dummy pad, failed Magic's met1.2 and met1.6 rules: the generator's two-ended finger is taller, and its pads came within 0.11 um of the gate bars. The dummies keep their single top contact.

Summing node above 200 fF
-------------------------

After the symmetry repair the summing node read 219.5 fF per side at tt (``signoff sim signoff/rawiqmodulator.toml sumcap --corner tt``, every block from its extraction), against the plan's ceiling of 200 fF. The coupling between the switches' output stripes and their common-source stripes inside each device was most of the extracted wiring.

Attempts, each with the same bench at tt:

1. The output stripes of the switches carry metal 1 only near their own bus (the generator's ``viasrc +30``), the li stripe carrying the current the rest of the way: 230 to 219.5 fF (33 fF of wiring on sum_p, from 52 fF).
2. The common-source stripes carry metal 1 only over their middle half (``viadrn 50``), so they no longer cross the summing buses in metal 1: 214.1 fF.
3. The switches were narrowed from 48 to 40 um at the same eight fingers: 194.8 fF. The quad's gate load falls with it, and the full-range gain rose from -4.41 to -4.10 dB at tt, because the summing node's pole moved up more than the switches lost.

Metal 1 was then cut to 20 % on the output stripes and 40 % on the common-source stripes, and the centre gap narrowed by 0.8 um: 192.7, 198.9 and 189.2 fF at tt, ss_cold and ff_hot. The row summing_node_cap holds it at 200 fF or less. The follower's gates and their own wiring now come from the follower's extraction, and the wire between the core's summing pins and the follower gates, which abut, is estimated at 3 fF per side (``benches/wires.inc``).

Ground return through the tap strips
------------------------------------

The first drawn core returned the Q cell's tail current to the only vss pin, on the I cell's strap, through two 0.4 um metal 1 tap strips. A capacitance-only extraction cannot see the drop.

Fix: a vss rail of metal 1 and 2, 4 um tall, runs along the core's bottom edge, and every tail segment and both vss shields of each cell reach it by a strap of their own. vss is labelled at both ends of the rail and at its centre, where the bias mirror's ground joins. ``signoff/iq_core_rc.toml`` simulates the core's resistance extraction in a DC run (``benches/core_return.sp``): the transfer from the I input and then from the Q input to the summing nodes with every switch held by a current pair, in both ranges. Its rows hold the Q over I difference within 1 %.

The first run read 0.73 % in the full range and 0.62 % in the low-power range at tt. A solve of the extracted vss network with the tail currents put the I tails' sources further from the port than the Q tails': the extraction had taken the label at the right end of the rail as the port. The centre label is now made last, which the resistance extraction was seen to take as the port, and the same run reads 0.0001 %. Both cells' tails then sit about 3 mV above the centre pin at full-range current (the same solve, scaled to 2 mA a cell), which lowers both tail currents alike. The planted layout fault draws the Q half of the rail 0.4 um tall and reads -4.27 % on return_balance_hi at tt.

Eight operating points on the resistance extraction took four minutes a corner, because each operating point of its 17,800 resistors takes about 24 s and ``reset`` reloads it. The bench now takes two transfer-function analyses a range, which gives the small-signal transconductance at the operating point itself, in two minutes.

Device probes on the extracted blocks
-------------------------------------

Once the LO buffers, followers and bias mirror were drawn, the headroom testbench's probes of their sinks and tails (``@m.xdut.xout.xsink_pa...``) found nothing, because the merged extraction numbered its devices. Taking every block from its schematic inside the deck, without signoff's netlist, is refused by signoff, which requires a command bench to read the netlist it is given.

Fix: ``rawiqmodulator.fingers`` takes the cell's schematic files (``--schematic``, ``--cell``), flattens them as the extraction names nets (x1/n becomes x1_n), and gives each merged device the name and the drain and source order of the schematic device on the same nets. The dummies, which the schematic lacks, keep a number. The headroom deck takes the core from its schematic, as before, and reaches the other blocks' devices in their merged extraction.

LO buffer layout
----------------

The MIM bottom plates of the decoupling capacitor and the coupling capacitors were 1.0 um apart, under the kit's 1.2 um (capm.2b in the KLayout deck), and the left vss strap in metal 3 lay 0.6 um from the coupling capacitors' MIM, where Magic wants 1.34 um for unrelated metal 3 (capm.11). The capacitor column was moved 1.1 um right and the coupling capacitors 0.4 um further from the centre line. After that move the vss stub no longer reached the decoupling capacitor's bottom plate, which LVS showed as a floating plate, and the stub was extended to it. The metal 3 landings of the via stacks at the gate resistors were under the minimum area and have 0.6 um pads.

On its extraction the buffer drives 0.561 Vpp into one cell's switch gates at 2.8 GHz at tt (``signoff sim signoff/lo_buffer.toml lo_buffer --corner tt``), about 3 % below the whole modulator's schematic. The extraction puts about 14 fF between each output and the tail, nearly all of it coupling between the pair's drain and source stripes. The row lo_swing (0.45 Vpp at least) still holds with 10 % margin at ff_hot.

Output follower layout
----------------------

The always-on sinks (10 fingers of 12.5 um) and the switched sinks (10 fingers of 17.5 um) could not share a row, because their gate bars collided. The switched sink is drawn as 14 fingers of 12.5 um, the same width in all. A via2 pair at the very end of the vdd bus left a 0.12 um notch in metal 2, and the bus now runs 0.6 um past the strap. The followers' junction areas had been written the wrong way round: the layout puts vdd on the seven outer stripes, so the outputs carry the smaller junction, and the schematic now says so.

On its extraction the low-power range's bandwidth is about 6 GHz (``signoff sim signoff/output_follower.toml follower``), against the 8 GHz of the plan. The schematic with its wire estimates read 6.8 GHz, so the plan's pole was optimistic before the layout took 0.8 GHz more. flatness_lo holds with its margin.

Bias mirror layout
------------------

The reference unit's gate risers, its drain bridge and the gate bar enclosed a metal 1 hole of 0.11 um2, under the 0.14 um2 minimum of the KLayout deck, which Magic's rules do not check. The reference drain is drawn straight up to the bar. The top and bottom gate pads of a short-channel generator cell span different widths, so the mirrored transmission gate's bottom bar missed its outermost pad and LVS found an extra pfet; both bars run the full pad span. The diode dummies of 10 and 20 um fingers shared gate, bulk, nets and length, and the finger merge refused them for their unequal widths. Every diode dummy is drawn with 20 um fingers, and the two diodes share the middle one.

Top cell
--------

The finger merge refused the flattened top, because the l 0.5 dummies of three blocks (fingers of 12.5, 20 and 25 um) all lie on vss once flattened and formed one group of unequal widths. ``rawiqmodulator.fingers`` now groups fingers by their width as well, so each width of dummy merges on its own.

The first top joined the core's 4 um rail straight to a metal 2 and 3 ring. A DC operating point on a resistance extraction of the whole top, with both vss pins at ground (run outside the project, not a row), put the LO buffers' tail sources about 25 mV above ground against about 8 mV at the bias mirror's diodes. A metal 2 plate under each buffer now joins the core rail's end to the buffer's whole vss rail, and a 20 um metal 3 column runs from each vss pin through the plate to the ring's top side, which carries metal 4 over the followers. The top's own drops are then 1 to 4 mV, with I and Q within 0.1 mV of each other. About 10 mA of vdd came round the ring from its bottom corners, and wider straps with vdd pins right above the core and followers brought the drop at the core's vdd pin to 6.5 mV. The pin class and use that Magic's port commands set landed on the iref label under the same box, and the vdd labels were moved.

The same extraction showed two drops inside blocks. The LO buffer returned its tail current to its rail through its 0.4 um metal 1 tap strips, which left its tail sources about 11 mV above the mirror's diodes and its tail current about 5 % low. Four 1.2 um metal 3 straps now run from both tail vss buses to the buffer's rail. A solve of the buffer's own resistance extraction, with its tail current into the tail sources and its vss pin at ground, read 32 mV before and 22 mV after; most of what is left lies in the many 200 ohm resistors with which the extraction joins each finger's source terminal to its stripe, and it is the same for every tail of the design. The core fed each summing load from a single via stack, about 18 mV below the vdd pin at full-range current, which lowered the output common mode by about 50 mV where the sink headroom at ss_cold is 0.055 V. Each load pad now takes two rows of nine via1 and three via2, and the same solve on the core's resistance extraction reads 7.1 and 7.7 mV at the two loads.

Open: the bias mirror's top pins (nbt_sw, nbt, nbs, nbs_sw from left to right) make nbt_sw cross nbt and nbs on metal 4 below the rail on their way to the core's nbt and nbt_sw pins, and the LO buffer's outputs are 6.3 um apart where the core's LO pins are 9.6 um apart, so each leg jogs 1.65 um. Both are wired round in the top. The resistance extraction of the whole top is read by hand only; no row holds it.

Carrier-trim DAC
----------------

The entries below were met while the trim DAC (``spice/trim_dac.spice``) was sized, drawn and then redrawn with fewer devices. Unless an entry says otherwise, its figures come from ``signoff sim signoff/trim_dac.toml trim_dac`` at the corner named, on the schematic (``--schematic``) or on the merged extraction, and the figures of the present design from ``signoff run signoff/trim_dac.toml`` on its extraction.

The DAC now has 35 transistors. Each bit of each side is one sink, m copies of one finger, whose drain reaches the common source through a bit switch gated by the trim pin. All the sinks of one side share a gate line, which the sign bit connects to the local bias or holds at vss. The reference is the replica pair on nbt and nbt_sw, a pfet mirror and a local diode.

Common-source nodes below the plan
----------------------------------

The rawiqmodulator architecture (section Headroom at ss_cold) puts the switch pairs' common-source nodes at 0.69 to 0.87 V at ss_cold. A copy of the core_headroom deck with the four drain nets' extremes printed (run beside signoff's ``.spiceinit``, full range, baseband at its trough, LO 2.8 GHz, drawn core extracted) reads 0.513 to 0.618 V at ss_cold, 0.732 to 0.836 V at tt and 0.973 to 1.073 V at ff_hot. The core's schematic reads the same within 10 mV.

Fix: the sinks are sized for 0.51 V, and the testbench holds both drains at the lowest level of each corner (0.51, 0.73 and 0.97 V, the vdrain parameter of each corner in ``signoff/trim_dac.toml``). Their saturation voltage is about 0.27 V there. With the bit switches in series the full-scale current at the lowest level is 99.5 % of its value 0.3 V higher at ss_cold (``saturation_hi``).

Narrow replica short of the tail density
----------------------------------------

The first replica was 1.2 um wide at L 0.5 um, 2 uA a half at the tails' 600 um per mA. A DC run of replicas and a 300 um tail segment on the bias mirror's tail line (outside the project, schematic) read the replica's current per micron at 81 %, 68 % and 94 % of the tail's at tt, ss_cold and ff_hot.

Cause: the narrow-width shift of the threshold, which the tails' 25 um fingers do not see.

Fix: a single finger of 4.6 um per half, which reads 102 %, 95 % and 109 % of the tail's density in the same run. The DAC's unit reads 557, 489 and 625 ppm of one side's tail current at tt, ss_cold and ff_hot (``unit_per_tail_hi_ppm``), and the full scale 31.3, 27.1 and 35.6 uA against 31.5 uA.

Bits of unequal width at the corners
------------------------------------

With each bit drawn as one instance of 1 to 8 fingers (0.84 um at L 4 um at the time), the least step in the low-power range was 0.48 units at ff_hot and 0.50 units at ss_cold, and the bits of one and two fingers read 2.5 to 9 % strong against the eight-finger bit at ff_hot.

Cause: the kit's nfet scales each instance's corner shift of the threshold by (0.035 x 7 / w + 0.965), with w the instance's width, so the same finger shifts 26 % more in a one-finger instance than in an eight-finger one.

Fix: each bit and the local diode are m copies of one finger (``m=8`` and so on), each copy with the finger's own width and so its corner shift. The kit draws an instance's mismatch as AGAUSS / sqrt(l w mult), and the copies of one instance share that draw, so every such instance also carries ``mult`` equal to its m, which gives it the spread of as many independent fingers. A 200-sample run of one finger and of m=8 mult=8 in one deck (outside the project, schematic, tt) read a current spread of 1.90 % and 0.64 %, and m=8 without mult 1.70 %. The pfet mirror is written the same way, 7 copies to 4. ``rawiqmodulator.fingers`` writes such an instance as one line of m copies with its mult and each copy's share of the drawn fingers' areas, and refuses an extraction whose finger count is not nf times m. LVS multiplies by m alone and never reads mult, so a pytest case holds mult equal to m in every schematic. The first drawing had made every finger an instance of its own instead (entry Simulation cost of the first drawing). The least step reads 0.99, 0.81 and 1.05 units in the full range and 0.98, 0.85 and 1.05 units in the low-power range at tt, ss_cold and ff_hot.

Long fingers for the two lowest bits
------------------------------------

Bits 1 and 0 need two and one units, half and a quarter of a four-unit finger. As single fingers of twice and four times the length they read 3 to 7 % strong at tt and up to 12 % strong at ss_cold in the low-power range, because they fall in another length bin of the model. As series stacks of the base finger they read 7 to 11 % weak.

Fix: single fingers whose lengths were trimmed against the base finger over the three corners, 0.84 um by 12.2 um for bit 1 and 0.42 um by 12.2 um for bit 0 with the final 0.84 um by 6 um finger. Bit 1 reads within 1.8 % and bit 0 within 6.8 % of their ratios at every corner in both ranges (schematic, per-bit currents from a copy of the bench deck).

Unit mismatch at L 4 um
-----------------------

A run of 200 separate fingers with the kit's mismatch (outside the project, schematic, tt) gave 2.35 % of current spread for a 0.84 um by 4 um finger at the low-power range's 1 uA, about 4.7 % per unit. The most significant bit against the sum of the others then spreads by about 0.38 units.

Fix: L 6 um, 1.53 % per finger. Over 100 samples at tt on the extraction of the present design (``--samples 100 -j 2``) the least step is 0.85 units on average and 0.64 at worst in the full range, and 0.76 and 0.43 in the low-power range, where 3 samples fall below 0.5 units. Every sample is monotonic. The first design read 0.86, 0.62, 0.77 and 0.44 on other draws.

Bias line slow after a range change
-----------------------------------

With a two-finger local diode (4 uA) the full-scale current took 152 to 164 ns to come within 2 % after range_hi rose and 199 to 218 ns after it fell (a copy of the bench deck with a stepped range_hi, first design, extracted).

Cause: the bias line's pole, the diode's transconductance against the gates of every selected sink.

Fix: four diode fingers at 8 uA, 4 uA more supply. The bench reads 88, 96 and 85 ns after range_hi rises and 114, 127 and 110 ns after it falls at tt, ss_cold and ff_hot (``settle_hi_ns``, ``settle_lo_ns``). The side line carries all six sinks of the selected side, the same gate area as a full-scale code on the first design. Open: this is still slower than the tail and sink currents (17 to 33 ns, settle_hi of the bias mirror), so the trimmed carrier lags a range change by about 100 ns. No row holds it. The DAC draws 22.1 uA from vdd in the full range and 11.1 uA in the low-power range at tt, at every code.

Simulation cost of the first drawing
------------------------------------

The first DAC had 84 transistors: every sink finger an instance of its own, an inverter for each trim bit, and a pair of gate switches for each bit of each side. With two of them in the top cell, the modulator's circuit grew to 1328 equations, and its 75 ns tone run at tt took 114.7 s of one core (``time signoff sim signoff/rawiqmodulator.toml tx_lo --corner tt --samples 0``). Every testbench of the modulator pays that cost within CI's budget of 200 CPU-minutes.

Fix: the DAC was redrawn with 35 transistors (the next entries). The same run has 826 equations. Both netlists, run side by side from their own decks with ngspice's ``rusage``, took 79.0 s and 46.3 s of which 53.1 s and 30.8 s loaded the devices. The same ``signoff sim`` command took 54 and 67 s in two runs on this design, as the load of the machine varied.

Sinks switched at their sources
-------------------------------

The first fewer-device topology kept every sink's gate on the local bias and switched each sink at its source, a bit switch from each sink to a side node and one sign switch from each side node to vss. A copy of the bench deck with that DAC (schematic) read 95.4 fF on each drain at code zero at ss_cold, against 9.0 fF on the first design, and a p less n difference of 100.9 fF at code +63. At tt and ff_hot it read 8.9 and 7.0 fF, with differences of 0.99 and 0.65 fF.

Cause: a sink whose gate stays at the bias while its current is cut elsewhere is not off at its drain. At ss_cold the bias sits at 0.92 V and the drain at 0.51 V, and the kit's nfet puts channel charge under the drain end 0.41 V below the gate. Eight fingers with their gate at the 0.95 V that carries one finger's 2 uA (an AC run at 4.8 GHz, ss_cold, schematic) read 60 fF at their drain with the source floating at the drain's level, 30 fF with the source pulled up to 1.5 V, 7.4 fF conducting and 4.2 fF with the gate at vss. Eight lvt fingers, whose bias is lower, read 67 and 33 fF.

Fix: an idle sink must have its gate at vss. The sign is therefore applied at the gates, each side's gate line switched between the bias and vss as on the first design, and each bit is switched at its drain by an nfet whose gate is the trim pin. That switch is the sink's cascode, so its resistance costs headroom only (30 mV at most at ss_cold's 0.51 V) and does not bend the transfer, and an off switch shows the drain its own junction only. The unselected side's switches of the selected bits are on, with their sinks' gates at vss, so both drains carry the same switches at every code. This needs no inverter for the magnitude bits: 12 sinks, 12 switches, 4 side-line devices, the sign inverter and 5 reference devices.

Small bit switches
------------------

With minimum switches (0.42 um by 0.15 um), 100 samples at tt on the extraction read the p less n difference at code +63 anywhere from -2.30 to +4.93 fF (sample deviation 1.46 fF), where the nominal design reads +0.79 fF. In sample 7 the two drains differed by 1.5 fF at codes +1 and -1 alike.

Cause: the kit multiplies a device's threshold mismatch by a geometry factor that reaches 4.15 at 0.42 um by 0.15 um, about 55 mV of spread. In sample 7 the p switch of bit 0 had a threshold of 1.06 V against 0.90 V for the n switch, at a gate-source voltage of 1.07 V. A switch's resistance in series with the few fF of its bit's node (4.3 fF for bit 0) turns its spread into a spread of the drain's capacitance.

Fix: 0.84 um at L 0.25 um (1.68 um for bit 5), about 15 mV of spread. L 0.25 um is the longest that stands at the switch row's pitch of 1.1 um. Scratch runs of 20 samples at tt on the extraction of the minimum switches, with the switches' size changed in the netlist, read the difference's deviation at code +1 as 0.69 fF with the minimum switch, 0.22 fF with this one and 0.10 fF with 1 um at L 0.5 um, which does not fit the row. The 100 samples of the present design read it at code +63 from +0.42 to +1.79 fF (deviation 0.33 fF). The nominal differences at codes +63 and -63 are +1.08 and -1.07 fF at tt, +0.13 and -0.12 fF at ss_cold and +0.62 and -0.62 fF at ff_hot (``cap_diff_plus_ff``, ``cap_diff_minus_ff``). They come from the drain's ripple coupling into the selected side's gate line through the sinks' overlap, because a copy of the schematic deck with minimum switches and 100 pF on each side line read the code +63 difference as 0.0003 fF, against 0.78 fF without the capacitors. They grow with the code and move with the DAC's current, so the trim search measures them as part of the DAC's gain.

Drain capacitance at code zero
------------------------------

At code zero the sign bit selects the p side, so its sinks hold their bits' nodes at vss through a channel while the n side's nodes float behind sinks whose gates are at vss. Whatever the drain couples into those nodes therefore loads drain_p more than drain_n. The first drawing of the present design ran the switches' return line over the left-hand fingers 2.5 um from the line of bit 0, which coupled 0.86 fF into that node, and read 0.097, 0.128 and 0.167 fF of p less n difference at code zero at tt, ss_cold and ff_hot. With that line moved, switches of 1 um with metal 1 over their whole stripes read 0.065, 0.084 and 0.059 fF.

Fix: the return line runs 9 um from the nearest bit line, the switches carry metal 1 on the lowest 0.3 um of their stripes only, and the metal 1 bus joining their drains runs 0.47 um below them. The p half's cells are placed mirrored, because that metal is not the same on both stripes of a cell. The drain now couples 0.19 to 0.28 fF into each bit's node, and the difference at code zero reads 0.031, 0.038 and 0.028 fF. Copies of the bench deck with those capacitors taken out of the extraction read 0.003 fF at every corner. Each drain reads 12.5, 13.1 and 12.0 fF (``cap_p_ff``), of which 8.3 fF is wiring, against 13.6 fF at tt on the first design.

Trim DAC layout
---------------

The cell is 44 um by 38 um, with the p half drawn as the n half mirrored about the centre line and every pin where the first drawing had it. Each side's sinks stand in one column of two-finger rows with their sources on tap strips below the rows. Each bit's drains rise on a metal 3 line of its own over the right-hand fingers to its switch, in one row above the local diode, and the switches' drains return on one metal 3 line to the drain pin. The trim tracks run on metal 2 above the switches, each from its pin to both of its bit's switches, in an order that keeps every pin's metal 3 drop clear of every switch's rise. Trim3's drop runs on the centre line, 0.15 um from its pin, midway between the rises of bit 5.

The first drawing failed LVS because the p side's pass pfet had no well tap and the sign inverter's input missed the trim6 drop, and DRC because trim3's drop stood 0.29 um from bit 5's rise (met3.2) and the trim4 pin's via stood 0.18 um from the p rise's via on the same track (via2.2). The p side's tap is drawn, the drop reaches the input, and trim4's drop joins the rise on metal 3 with one via to the track.

Counter-intermodulation of the model
------------------------------------

The model compressed the envelope, as 1 - c3 |u|^2, which gives a constant-envelope tone no product at all at fLO + 3 fbb, while that spur is the transistors' largest at 150 mV: 56.3 dB below the wanted sideband in the full range and 39.5 dB in the low-power range at tt (tx_hi and tx_lo's ``cim3_db``). Nor did the model turn its phase with the level, and its agreement rows could not fail on compression: the full range read within 0.002 dB of the transistors without any c3.

Cause: each Gilbert cell compresses on its own input. A cubic on I alone and on Q alone puts k A^2 / 4 of the wanted sideband at -3 fbb in the envelope, which is fLO + 3 fbb at the output, and a compression of the envelope cannot.

Fix: each cell now has its own complex coefficient (kI, kQ), fitted as r(a) = r0 (1 - k a^2) to its response per volt at DC levels of 100, 200 and 300 mV on that cell alone. Each cell's small-signal response r0 then gives the I/Q balance, so the level at which the two cells are compared no longer matters (entry The model's I/Q balance read across levels). The 16-QAM record now sees each cell's compression on its own input too.

The two cells' coefficients agree to 0.02 % without mismatch, but over the 16 samples at tt they differ by up to 2.5 %. A model with one mean k for both cells reads 1.58 dB from the transistors' sideband suppression in sample 11, past the 1.5 dB of model_sideband_agreement, against 1.32 dB with each cell's own (offline, from the parameters and DC runs of ``signoff sim signoff/rawiqmodulator.toml model --corner tt --samples 16``), so each cell keeps its own.

Counter-intermodulation of a memoryless model
---------------------------------------------

With kI and kQ fitted from DC levels, the model's spur at fLO + 3 fbb lies 0.8 to 4.5 dB above the transistors' with a 150 mV tone at 40 MHz (entry Bounds of the model's own rows), and its phase does not follow. The spur's phase against the wanted sideband (the phase of k in a memoryless cubic, after a sign) is -2 degrees on the full range's tone at tt, once the path's group delay of 0.07 ns is removed (read from the wanted sideband's phase against the DC runs), and 27 degrees in the model. The transistors' AM-to-PM from 50 to 300 mV is -1.00 degrees in the full range and +0.42 degrees in the low-power range, against -0.66 and +0.88 degrees from the model, with the signs right.

Cause: the transistors' distortion has memory at 40 MHz. Runs of the whole modulator outside the project at tt, in sessions of their own with DC levels every 25 mV up to 300 mV and tones from 50 to 300 mV (extracted blocks), showed it. With a 10 MHz tone the full range's spur is 55.3 dB below the wanted sideband against 56.3 dB at 40 MHz, its phase moves by about 40 degrees between the two, and the low-power range's AM-to-PM from 50 to 150 mV is 0.19 degrees at 10 MHz, as the model gives, against 0.06 degrees at 40 MHz. DC runs with I and Q at the same level together read within 0.01 dB of the sum of the two cells' own runs at 300 mV in the full range and 0.11 dB in the low-power range, where each cell alone has compressed by 1.8 dB, so the compression is the cells' own to within a few percent and no compression of the envelope hides beside it.

Attempts, each on the same runs:

1. A fit over all twelve DC levels from 25 to 300 mV in place of three: the full range's spur at tt moved from 2.9 to 2.6 dB above the transistors', the low-power range's from 1.5 to 0.9 dB.
2. A fifth-order term, fitted exactly to the three levels: 2.3, 4.0 and 0.8 dB above in the full range at tt, ss_cold and ff_hot, but 1.4, 1.5 and 1.2 dB below in the low-power range, and within about 0.3 dB of the cubic's figures with the 300 mV tone.

Neither closes the gap, which a memoryless model cannot, so the cubic on three levels stays and model_cim3_hi and model_cim3_lo hold the spur within 6 dB.

Counter-intermodulation of the low-power range
----------------------------------------------

With one 300 ohm degeneration resistor in both ranges, the counter-intermodulation of the low-power range (the spur at fLO + 3 fbb, 150 mV peak input) lay 39.5, 40.2 and 38.5 dB below the wanted sideband at tt, ss_cold and ff_hot, against 56.3, 63.6 and 51.4 dB in the full range (``signoff sim signoff/rawiqmodulator.toml tx_hi tx_lo --corner X --samples 0``, every block extracted). The rows cim3_hi and cim3_lo now hold both ranges at 45 dB or more.

Cause: a degenerated pair stays linear over an input of about its tail current times its degeneration, and the low-power range halves the tail current under the same input.

Fix, first attempt: the resistor became a fixed one of l 8 um (526 ohm at tt) with a switched path in parallel, two res_high_po_5p73 halves of l 4.4 um and a 20 um nfet between them, whose gate is range_hi. The switch sits at the differential virtual ground, so its on-resistance does not move with the signal. A DC run of the network beside an l 4 um resistor, in a copy of the project, kept the full range within 0.7 % of the old degeneration at every corner with the sources anywhere from 0.15 to 0.35 V. The same commands as above give, every block extracted (schematic in parentheses):

=====================  ==================  ==================  ==================
Figure                 tt                  ss_cold             ff_hot
=====================  ==================  ==================  ==================
tx_lo cim3_db, before  39.5                40.2                38.5
tx_lo cim3_db, after   48.7 (51.0)         49.0 (51.4)         47.4 (48.8)
tx_hi cim3_db, after   56.2 (54.4)         62.8 (63.3)         51.4 (50.1)
tx_lo gain_db, before  -6.02               -4.68               -8.54
tx_lo gain_db, after   -9.14 (-8.62)       -7.94 (-7.39)       -11.44 (-10.91)
tx_hi gain_db, after   -4.06 (-3.58)       -2.99 (-2.50)       -6.48 (-5.95)
=====================  ==================  ==================  ==================

The low-power range gives up 3.1, 3.3 and 2.9 dB of gain, which no row binds. The full range keeps its gain within 0.04 dB, and power_lo_ratio reads 0.542 at tt before and after (``signoff sim signoff/rawiqmodulator.toml power --corner tt --samples 0``). With an l 6 um fixed resistor the schematic's low-power range reads 44.4 dB at ff_hot against 48.8 dB at l 8 um (a copy of the project with the length as a parameter, ``--at`` on it), below the row's 45 dB.

Range select beside the source straps
-------------------------------------

The first drawing of the switched path ran range_hi up its centre line. There it passed 3.4 um from the right-hand source_n strap for 42 um and coupled 1.21 fF into source_n against 0.29 fF into source_p (sums of the merged extraction's capacitors), and the path's midpoints coupled 0.56 fF into their images in the other cell on the n side against 0.13 fF on the p side. The nominal carrier at tt read 82.3 dB in the full range and 86.1 dB in the low-power range (``signoff sim signoff/rawiqmodulator.toml tx_hi tx_lo --corner tt --samples 0``).

Fix: the right-hand source straps stand 1.4 um apart with range_hi rising midway between them, and the path moved 1.4 um further from the centre line. The source and midpoint differences fell to +0.04 and +0.03 fF.

Drain lines to the trim pins
----------------------------

With both drain lines drawn to equal length over their vss plane, drain_n read 0.198 fF heavier than drain_p, against 0.134 fF before the lines, and the nominal carrier at tt fell to 81.1 dB in the full range and 84.4 dB in the low-power range (the same command). The raised segment 24 straps meet the lagging row's gate bar and lo line closer on the n side (0.05 fF), and moving the right-hand source straps brought drain_p's bus end 0.35 um from the source_p strap.

To find what sets the carrier, 0.5 fF was added from one net of each pair to vss in copies of the merged netlist, both cells alike, and tx_hi was rerun at tt (``-D merged_core=`` on the copy). Per fF, the carrier moved by 3.6e-4 of the wanted sideband on the drains, 5.3e-5 on the baseband lines, 1.1e-5 on the sources, and less than 2e-6 on the path's midpoints, the summing nodes and the lo lines. The same runs at ss_cold, at ff_hot and in the low-power range put the least carrier at 0.20 to 0.25 fF more on drain_p.

Fix: drain_p's track runs 1.1 um on past its strap (``drain_trim`` in ``layout/iq_core.tcl``), which leaves drain_p 0.027 fF heavier. The nominal carrier then reads 90.3, 88.5 and 92.1 dB in the full range and 93.3, 91.7 and 94.7 dB in the low-power range at tt, ss_cold and ff_hot. In the top cell's extraction drain_p carries 0.07 fF more than in the core's own, from the vdd straps that the top draws just above the core's edge.

Mismatch with the switched degeneration
---------------------------------------

More degeneration lets more of the tail mismatch through to the carrier. On 16 samples at tt (``signoff sim signoff/rawiqmodulator.toml tx_hi tx_lo --corner tt --samples 16``, every block extracted) the worst untrimmed carrier reads 37.4 dB in the full range and 34.5 dB in the low-power range, and the worst sideband 47.5 and 45.9 dB, against 36.5, 35.9, 42.0 and 41.9 dB before. The switched path adds six devices to the netlist, and ngspice draws mismatch in the order of the instances, so these samples are other draws than the earlier ones, which is why the full range moves at all.

The same new draws take the row model_sideband_agreement to 2.19 dB in sample 2, against its limit of 1.5 dB (``signoff sim signoff/rawiqmodulator.toml model --corner tt --samples 16``). Sample 2 has the smallest image of the set, 61.0 dB from the model and 58.8 dB on the transistors. Its tone run, repeated by hand from the session's own netlist and header, reads 59.0 dB at a third of the amplitude and 59.6 and 60.0 dB at a 20 and 10 MHz tone, so the part of the image that the model misses grows with the baseband frequency. With 50 ohm baseband sources in place of 500 ohm it reads 58.8 dB again, which seemed to rule out the input network (the entry The model's image at the baseband frequency shows why it does not), and 20 fF more on every drain node moved it by 0.1 dB, so the drain lines' plane (8 fF a node) is not its cause either. The model takes its I/Q balance from DC runs only, and the part that it misses is of the same size in both designs: the difference of the two image amplitudes, a lower bound of that part, is up to 2.5e-4 of the wanted sideband in the new 16 samples and up to 2.1e-4 in the 16 samples of the design before the change, which met the row at 1.26 dB (the same command on that design). The row is missed. A model with the I/Q balance taken at the tone's frequency would hold it; the circuit was not changed for it.

The model's image at the baseband frequency
-------------------------------------------

The row model_sideband_agreement read 2.24 dB in sample 2 at tt, with 61.02 dB of sideband suppression from the model against 58.77 dB on the transistors (``signoff sim signoff/rawiqmodulator.toml model --corner tt --samples 2 -j 2``, model against the extracted blocks). The other samples of the 16 read 0.04 to 1.06 dB.

Cause: the model took its I/Q balance from DC runs only, while each cell's path ahead of its switches turns the baseband phase, and the two cells' paths differ by a few tenths of a milliradian at 40 MHz. The figures below come from copies of sample 2's session deck, run beside signoff's ``.spiceinit``, every block extracted.

- AC runs with the switches held as for .noise put the pole of each 500 ohm source into its pins near 360 MHz (about 0.9 pF a side). At 40 MHz the Q pins lag the I pins by 0.14 mrad, and the Q cell's drains lag the I cell's by 0.31 mrad, so about half of the difference lies in the input networks and half in the transconductors and drain nodes, where it also moves with the held state of the switches.
- With the delay of the wanted sideband removed, the transistors' image over the wanted sideband differs from the DC model's by (-1.19 - 2.34j)e-4. The held AC runs account for (+0.07 - 1.67j)e-4 of it, with the sign that the model's envelope convention gives (the image sees conj(hI) and conj(hQ)).
- The 50 ohm runs did not leave the image alone. The tone run reads 58.66 dB, but DC runs with 50 ohm sources move the DC balance e by -2.5e-4 and the gain referred to the pins by 0.09 dB, as in the tone run, so the part of the input network that 50 ohm removed was replaced by a different DC balance. The gates see more than the differential voltage at the pins when the source is 500 ohm.
- The real part of the difference does not grow with frequency. The DC runs of sample 2 continued to 13.3 ns read e = -6.5e-4 at the 4.67 ns where the session measures it and -8.6e-4 at 13.3 ns, still moving, and phi 0.07 mrad more negative, so the DC runs are settled only to about 2e-4. That is about -1.0e-4 of the image ratio's real part.

Fix: the model carries one real pole on each cell's baseband path (pI and pQ, ``pole_i`` and ``pole_q``). The session holds the switches in two of their four states and runs AC analyses from the I source alone and then the Q source alone, at 1 MHz and 40 MHz (three points, because ngspice's linear sweep of two points runs only the first). pI is fitted to the phase of the I cell's drains over its pins, and pQ to that phase turned by the phase between the output's responses to the Q and the I source. Both poles are therefore referred to the I pins, where the tone runs measure their input, and the Q path includes the difference of the two input networks. The four AC runs add about 2 s to a session of 3 to 4 minutes (the noise and AC part of the session deck alone, 3.7 s without and 5.4 s with them).

Result, on the same 16 samples (``signoff sim signoff/rawiqmodulator.toml model --corner tt --samples 16 -j 2``, model against the extracted blocks): the difference reads 0.00 to 0.80 dB, the worst in sample 2 (59.57 dB against 58.77 dB). The same parameters with pI and pQ exchanged, which turns the sign of the paths' difference, read up to 3.92 dB. The row model_sideband_slow had not been run since the switched degeneration. Its 16 samples at ss_cold read 0.01 to 0.49 dB (``signoff sim signoff/rawiqmodulator.toml qam16 --corner ss_cold --samples 16 -j 2``), and the same parameters without the poles read up to 2.43 dB, in sample 2, so that row was missed as well. Without mismatch the fitted poles are equal to 0.01 % and lie at 3.64 GHz at tt, 8.0 GHz at ss_cold and 2.3 GHz at ff_hot in the full range, and 2.9, 13.5 and 1.6 GHz in the low-power range. A pole fitted to a phase alone also sets the path's magnitude, which moves the model's SSB gain by 0.003 dB at most (ff_hot, low-power range).

Open: the DC runs' settling was not changed, because running them to 13.3 ns would take about 2.9 times their transient time in every session. It makes most of what is left in sample 2: with e and phi moved by their drift from 4.67 to 13.3 ns, the model reads 59.01 dB there (0.24 dB from the transistors), computed offline from the session's parameters.

Notes of ngspice inside printed figures
---------------------------------------

The first session with the AC runs stopped with "ac_i_pp_pin_low: real and imaginary parts printed 0 and 1 times" (``signoff sim signoff/rawiqmodulator.toml model --corner tt --samples 0``). Its log held "ac_i_ppNote: Starting dynamic gmin stepping" and, four notes later, the rest of the line.

Cause: ``rawiqmodulator.schematic.simulate`` read ngspice's stderr into the same pipe as its stdout. ngspice writes its notes to stderr unbuffered and its printed figures to stdout in blocks, so a note of the next operating point can land inside a printed line. An error message landing there would also have escaped the failure check, which looks for it at the start of a line.

Fix: the two streams are read apart, figures are parsed from stdout alone, and every line of both is checked for failures. The log holds stdout followed by stderr.

Ground-return balance of the mirrored cells
-------------------------------------------

The rows return_balance_hi and return_balance_lo read -0.12 and -0.31 % at tt (``signoff run signoff/iq_core_rc.toml``), against 1e-4 % before the switched degeneration, and stay within their 1 %. The Q cell is the I cell placed mirrored, so both source networks are drawn alike, but Magic's resistance extraction breaks them up differently: the I cell's source_p net comes out as 139 resistors summing 24.5 kohm and the Q cell's as 141 summing 19.4 kohm. A DC solve of the two extracted source networks, each transconductor finger taken as 1.4 kohm to a common node, puts the Q cell's fixed-resistor path 2.2 ohm above the I cell's with the switch off and 0.3 ohm above it with the switch on.

Tone runs with the trim DACs
----------------------------

With the first trim DACs in place, one 75 ns tone run of the whole modulator took 114 s of one core at tt against 26 s before them, with the same iterations and time points but 1328 circuit equations against 382 (``rusage`` in a copy of the tx_lo deck, every block extracted). The first full run of ``signoff/rawiqmodulator.toml`` with them took 45 minutes for its rows on 8 cores, far past the CI budget.

Cause: every transistor of the DACs is evaluated at every time point, although the DACs are static, and the first DAC had 84 of them.

Fix: the DAC was redrawn with 35 transistors (entry Simulation cost of the first drawing), and every tone, sweep and power transient now runs at a 5 ps maximum step, as do the tone runs of the model's sessions and of the trim search. At tt tx_hi reads -4.0552 dB at 5 ps against -4.0516 dB at 2 ps, with sideband, carrier and counter-intermodulation within 0.02 dB (``signoff sim signoff/rawiqmodulator.toml tx_hi --corner tt --samples 0``, every block extracted), and power_hi 26.33 mW and settle_hi_ns 17.7 ns against 26.3 mW and 17.3 ns. The model's DC runs stay at 2 ps, because their phasors move by up to 0.4 % at 5 ps, which is most of the 0.04 dB of model_full_scale_hi. tx_lo at tt now takes 39 s of one core, and a trim session, both ranges searched with their tones, wrong-range and drift runs, 83 s. The whole ``bash .ci/run`` in a fresh clone then took 26 minutes on 8 cores and 139 CPU-minutes of user time (``/usr/bin/time -v``), 19 minutes of it in ``signoff run signoff/rawiqmodulator.toml``.

Trim probes of one sign
-----------------------

The first trim search read each DAC's gain from one probe code, +32, against code zero. Planted in a copy, a slip that gives the Q cell's DAC the I code's sign bit left that gain unchanged, because the probe's sign bit is 0 either way, and at every corner without mismatch the search found codes 0 and 0 and the trimmed carrier read as before. Only samples whose two codes differ in sign showed it.

Fix: each DAC is probed at +32 and -32, and its gain is half their difference, which also cancels what the two signs share. The search prints each range's span, the sine of the angle between the two DACs' steps times the smaller step over the larger, and the rows trim_span_hi and trim_span_lo hold it at 0.7 or more at every corner (about 1.0 in the runs so far). With the same slip the Q DAC's step reads zero and the span 0 at tt, and on four samples at tt the trimmed carrier falls to 41.3 dB in the full range and 43.0 dB in the low-power range (``signoff sim signoff/rawiqmodulator.toml trim --corner tt --samples 4`` on the patched copy). The fault trim_sign_crossed is aimed at trim_span_hi, which catches it in one session at each corner, where the row of 16 samples would take sixteen.
