# Fretta

Fretta is a 12-bit, 50 kS/s, fully differential two-stage pipelined SAR ADC on SKY130 (sky130A), the readout channel of a multichannel bridge-sensor interface. Stage 1 resolves 6 bits on a segmented MIM DAC with top-plate sampling. A residue amplifier with inter-stage gain reduction (feedback capacitor Cf = 8 Cu1, gain 8 rather than 32) passes the residue to stage 2, which resolves 7 bits on an attenuation-capacitor DAC carrying the extra capacitance Cx. One bit of redundancy gives 12 bits. The SAR control and the redundancy addition are synthesisable SystemVerilog. Supply is 1.71 to 1.89 V, temperature -40 to 85 C, full scale 2 Vpp differential.

## 1 Block diagram

```
 vinp, vinn --[bootstrap_switch x2]--+-- top plates (sar_dac1) -- comparator (stage 1)
                                     |                                  |
                                     S1 (in residue_amp)          fretta_sar (SystemVerilog)
                                     |                                  |
               residue_amp: Miller OTA, SC CMFB, Cf = 8 Cu1 -- S2 -- sar_dac2 (+Cx) -- comparator (stage 2)
                                                                        |
                                                       dout[11:0] = 64*D1 + D2 - 32
```

The leaf blocks are hand-written SPICE subcircuits, one a file in `spice/`. `spice/fretta_analog.spice` wires them and `spice/fretta_logic.spice` runs `rtl/fretta_sar.sv` inside ngspice under d_cosim (Icarus) behind XSPICE bridges with 2 ns edges.

| Cell | Content |
|---|---|
| bootstrap_switch | Bootstrapped nfet_01v8 input switch with a 0.4 pF MIM boost capacitor, one a side |
| sar_dac1 | 64 Cu1 a side (7 unary segments of 8, binary 4 2 1, dummy) plus a half unit on its own line, Cu1 = 31 fF MIM |
| residue_amp | S1, Cf = 8 Cu1 with reset, two-stage Miller OTA with NMOS input, switched-capacitor CMFB, power-on precharge |
| comparator | NMOS-input StrongARM with NAND latch, used in both stages |
| sar_dac2 | S2 transmission gates, 3 + 4 bit attenuation DAC with Cu2 = 31 fF (the stage-1 unit), Cx = 24 Cu2 less the top-plate parasitic, top-plate clear |

`spice/sar_dac1.spice` and `spice/sar_dac2.spice` are written by the scripts in `spice/generators/`.

The following table lists the signals at the edge of the converter, as the testbenches drive them.

| Signal | Value |
|---|---|
| vinp, vinn | 2 Vpp differential, common mode 0.85 to 0.95 V, from 1 kohm with 5 pF a side |
| vrefp, vrefn | 1.45 V and 0.35 V through 50 ohm |
| vcm | 0.9 V through 50 ohm |
| ibias | 1 uA into the residue amplifier |
| clk | 1 MHz, 2 ns edges through 50 ohm, 20 cycles a conversion |
| rst_n | Active low. While low, the input switches are open and the amplifier's summing nodes and CMFB capacitors are precharged. |
| dout[11:0], valid | 64*D1 + D2 - 32, clipped to 0..4095, valid for the cycle that starts at rising edge 8 |

The reference span is 1.1 V rather than 1 V. The stage-1 top-plate parasitics (switch junctions, comparator gates, wiring and the half unit) shrink every stage-1 step by about 3 % (the levels bench at tt measures a 2.136 Vpp span with the 1.1 V references, schematic), so a 1 V span would saturate the converter near +-0.97 V. Stage 2 takes its steps from the same references, so the two stages stay matched.

## 2 Results

The following table gives the figures of the converter. Each names the run that made it, and all come from schematic simulations (transistors with junction areas and estimated wire loads, no extracted layout). "CI run" means `signoff run signoff/fretta.toml` as `make test` calls it, whose figures are in `build/signoff/fretta/report.json`.

| Row | Limit | tt | ss | ff | Run |
|---|---|---|---|---|---|
| Eight levels, largest error from the endpoint line | at most 2 LSB | 1.06 | 0.44 | 1.58 | CI run, levels |
| Eight levels, 5 mismatch samples at tt | at most 2 LSB | worst 1.06 | | | CI run, levels |
| First conversion after the supply ramp against the second | at most 2 LSB | 0 | 0 | 0 | CI run, levels |
| Power while converting | at most 90 uW | 35.3 | (33.4) | (39.6) | CI run, levels |
| Span of the endpoint line (project row) | at least 2 Vpp | 2.136 | 2.142 | 2.127 | CI run, levels |
| Residue amplifier DC gain, worse of -40 and 85 C | at least 60 dB | 71.3 | 71.2 | 70.2 | CI run, ota_ac |
| Phase margin, worse of amplification and reset, -40 and 85 C | at least 60 deg | 80.9 | 85.8 | 78.5 | CI run, ota_loop |
| Common-mode phase margin, same conditions | at least 60 deg | 72.3 | 73.7 | 70.9 | CI run, ota_loop |
| Residue settling error at the end of the 1 us phase, -40 and 85 C | at most 0.25 LSB2 | 0.0079 | 0.0029 | 0.0113 | CI run, residue |
| Inter-stage gain error seen by stage 2 (project row) | at most 1 % | 0.14 | 0.31 | 0.61 | CI run, residue |
| Input-referred noise at 85 C, estimate from .noise and kT/C | at most 200 uV | 116 | 107 | 126 | CI run, noise |
| CPU time of one levels run, one ngspice thread | at most 10 min | 8.4 | 9.3 | 8.6 | levels sim, see below |
| SNDR, -1 dBFS near Nyquist (model) | at least 66 dB | not built | | | pending |
| Model codes against the transistors | at most 2 LSB | not built | | | pending |

The power row binds at tt only; the ss and ff figures in parentheses come from the same runs. The levels run converts nine samples in 192 us of simulated time and took 8.4 CPU minutes at tt, 9.3 at ss and 8.6 at ff, with one ngspice thread (`time signoff sim signoff/fretta.toml levels --corner C --samples 0`, with four other simulations running alongside, model loading included). The whole `.ci/run` took 29 minutes on 8 cores.

In the same CI run the residue amplifier draws 20.1 uA at tt (36 uW, residue bench). Of the 116 uV of noise at tt and 85 C, stage-1 sampling gives 70 uV, the residue amplifier 79 uV, the stage-2 comparator 47 uV and stage-2 sampling 12 uV (noise bench). The estimate leaves out the stage-1 comparator, whose noise the redundancy absorbs, and the noise of the references. The comparator bench (offset, decision time, power) is not run by `signoff`, because no row names it. At tt it reads an offset of -0.05 mV at 0.1 mV resolution, a decision time of 3.96 ns at 1 mV overdrive and 0.59 uW at 1 MHz (`signoff sim signoff/fretta.toml comparator --corner tt`, schematic).

Rows not met, and parts of the specification not built yet, are listed in `signoff/pending`. The real-number model, the logic's self-checking bench and flow, the residue amplifier layout and the planted faults are not built yet, so the SNDR, model agreement and logic rows stand open.

## 3 Set-up and use

Two commands do all the set-up on a fresh machine and run the work. The first runs the main job, the whole ADC converting eight levels at the typical corner; the second runs the tests.

```
make sim
make test
```

Both install the Python packages of `requirements.txt` and build the logic first. `make sim` then runs `signoff sim signoff/fretta.toml levels --corner tt`. `make test` runs the pytest tests, then `signoff run` on every configuration in `signoff/`, and prints `signoff/pending`. Continuous integration runs `.ci/run`, which also installs the Debian packages and then calls `make test`.

The project needs these tools of the machine image: ngspice 45 with XSPICE and the Icarus co-simulation library (`ivlng.so`), Icarus Verilog 13, the sky130A PDK under `$PDK_ROOT`, and `signoff`, the sign-off command. `signoff` judges every row of the specification at the typical, slow and fast corners. The last line of its output is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the pending list.

## 4 Layout of the repository

| Path | Content |
|---|---|
| spice/ | Leaf cells, the analog wiring and the logic wrapper |
| rtl/ | SAR logic in SystemVerilog |
| benches/ | ngspice testbenches: levels, ota_ac, ota_loop, residue, comparator and the noise decks |
| fretta/ | Measurement scripts in Python (levels, noise) |
| tests/ | pytest tests of the measurement scripts, with their cases |
| signoff/ | Sign-off configuration, locked limits and the pending list |
| doc/ | Design review table and design failures |
