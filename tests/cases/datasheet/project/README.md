# rawiqmodulator

A reduced project for the datasheet test.

## Ports

| port | direction | level | function |
|---|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V | one supply for every block |
| bbi_p, bbi_n | in | 0.85 V common mode, 150 mV peak differential | I baseband |
| out_p, out_n | out | common mode 0.4 to 1.3 V | lower sideband to the PA driver |

## Use

Nothing to run here.
