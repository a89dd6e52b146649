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
| sar_dac2 | S2 transmission gates, 3 + 4 bit attenuation DAC with Cu2 = 15 fF, Cx = 24 Cu2 less the top-plate parasitic, top-plate clear |

`spice/sar_dac1.spice` and `spice/sar_dac2.spice` are written by the scripts in `spice/generators/`.

## 2 Results

The following table gives the figures of the converter. Each names the run that made it, and all come from schematic simulations (transistors with junction areas and estimated wire loads, no extracted layout). "CI run" means `signoff run signoff/fretta.toml` as `make test` calls it, whose figures are in `build/signoff/fretta/report.json`.

RESULTS_TABLE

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
