# ESTRA op-amp model

estra_opamp.va is a behavioural Verilog-A view of estra_opamp with the same eight ports. It is compiled with OpenVAF by `make model` into build/model/estra_opamp.osdi, which ngspice loads with `osdi` in its .spiceinit. estra_opamp.spice wraps it as the subcircuit estra_opamp_va, so that a top level keeps its instance names (xota1, xota2) when the op-amps are swapped for the model.

## Equations

With vid = V(inp) - V(inn), the model solves

    drive = vid - k3 vid^3                  (vsat tanh(vid / vsat), vsat = 1 / sqrt(3 k3), when k3 > 0)
    first + tau1 d(first)/dt = a0 drive     tau1 = a0 / (2 pi gbw)
    second + tau2 d(second)/dt = first      tau2 = 1 / (2 pi fp2)
    vod = vlim x / (1 + |x|^n)^(1/n)        x = second / vlim, n = sharpness
    V(outp) = V(vcm) + vod / 2,  V(outn) = V(vcm) - vod / 2

The output common mode is exactly vcm. The ibias pin is loaded by rbias to vdd, which stands for the PMOS diode of the transistor op-amp. The model draws no other supply current.

## Parameters

| parameter | unit | default | taken from |
|---|---|---|---|
| a0 | V/V | 1e6 | open-loop gain at 0.1 mHz |
| gbw | Hz | 50e6 | open-loop magnitude at 1 MHz, times 1 MHz, corrected for fp2 |
| fp2 | Hz | 1e12 | open-loop phase at 1 MHz beyond the dominant pole's 90 degrees |
| vlim | V | 1.2 | differential output where the closed-loop DC gain has halved |
| k3 | 1/V^2 | 0 | third harmonic of the block at 100 kHz and 1.2 Vpp differential out |
| sharpness | | 8 | fixed |
| rbias | ohm | 140e3 | fixed |

A sharp knee (n = 8) keeps the limit's own curvature below -110 dBc at full scale at every corner, so k3 alone carries the distortion. k3 is usually negative, because the transistor op-amp's third harmonic is opposite in phase to a compressive input stage. It is an effective coefficient fitted to the block's distortion, not a device property.

gbw is read at the filter's corner frequency rather than at the unity-gain frequency. Above about 20 MHz the transistor op-amp's gain flattens, because the Miller capacitor feeds the input through to the output, and a one-pole line through the unity crossing would overstate the gain at 1 MHz. The unity-gain frequency is printed beside it as opamp_unity_mhz.

## Block bench

The parameters come from the transistor op-amp, fed by estra_bias from 10 uA, at the corner under test. It is loaded like OTA2 in the filter: 16 kohm in, 16 kohm and 10 pF back and 4 pF on each output, with vcm at 0.9 V through 1 kohm. The bench runs an AC sweep (the open-loop gain read across the op-amp's own pins), a DC sweep of the input from 0 to 2.2 V, and a 100 kHz transient at 1.2 Vpp differential out. k3 is then solved from two model runs (k3 = 0 and k3 = 1000) against the transistor's complex third harmonic, and a third run with the fitted k3 is printed as model_block_hd3_dbc.

## Running

| command | what it does | time |
|---|---|---|
| `make model` | compiles the model | 1 s |
| `signoff sim signoff/estra.toml model --corner tt` | block step, then the model and transistor filters at code 6, f3db_error_pct | 1 to 2.5 min per corner |
| `make im3` | two-tone IM3 of the model filter at tt, 90 and 110 kHz at 0.3 V differential peak each, into build/model/im3.txt | 2 min |
| `make trim-sweep` | the -3 dB frequency of every code on the model filter at tt, slow_cold and fast_hot, into build/model/trim_sweep.csv | 5 min |

The make targets run outside signoff. They write their own kit header from the corners in signoff/estra.limits.toml and $PDK_ROOT, and take the cells from the schematics listed in signoff/estra.toml. Each run folder is build/model/TASK/CORNER.
