Design notes
============

Each entry is a failure met while the first transistor-level cut of the modulator was brought up, with its cause and its fix. Figures are from schematic runs of ``signoff sim`` on the named bench and corner, unless stated otherwise.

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
