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

| Cell | Content | View |
|---|---|---|
| bootstrap_switch | Bootstrapped nfet_01v8 input switch with a 0.4 pF MIM boost capacitor, one a side. The devices driven by the boosted gate sit in an isolated p-well on the boost capacitor's bottom plate, so no terminal pair of any device exceeds 1.95 V. | schematic |
| sar_dac1 | 64 Cu1 a side (7 unary segments of 8, binary 4 2 1, dummy) plus a half unit on its own line, Cu1 = 31 fF MIM, with the unit fringe of the drawn Cf as an estimated load | schematic |
| residue_phases | Receivers of the amplifier's phases from the logic, the Cf-reset gating, the precharge drive and the CMFB non-overlap gates | schematic |
| residue_amp | S1, Cf = 8 Cu1 with reset, two-stage Miller OTA with NMOS input, switched-capacitor CMFB, power-on precharge | drawn, `layout/residue_amp.tcl` |
| comparator | NMOS-input StrongARM with NAND latch, used in both stages; stage 1 passes a larger pair and latch for its offset | schematic |
| sar_dac2 | S2 transmission gates, 3 + 4 bit attenuation DAC with Cu2 = 31 fF (the stage-1 unit), Cx = 24 Cu2 less the top-plate parasitic, top-plate clear | schematic |

`spice/sar_dac1.spice` and `spice/sar_dac2.spice` are written by the scripts in `spice/generators/`. Each block has its own supply port in `spice/fretta_analog.spice`, so that the levels bench reads the power of each.

The residue amplifier is drawn by a Magic Tcl script from the kit's device generators, with the 16 Cf units in a common-centroid array ringed by dummies, the input pair common-centroid, the loads and the output stage interleaved with dummies, and the mirror units in one row. Every bench that holds it simulates its extracted netlist. The picture below is made from the GDS by `make picture` (`layout/render.py`).

![residue_amp layout](doc/residue_amp_layout.png)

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

The reference span is 1.1 V rather than 1 V. The stage-1 top-plate parasitics (switch junctions, comparator gates, wiring and the half unit) shrink every stage-1 step by about 5 % (the levels bench measures a 2.083 Vpp span at tt with the 1.1 V references, extracted core, CI run), so a 1 V span would saturate the converter near +-0.95 V. Stage 2 takes its steps from the same references, so the two stages stay matched.

## 2 Results

The following table gives the figures of the converter from the CI run, that is `signoff run signoff/fretta.toml` as `make test` calls it on a clean clone, whose figures are in `build/signoff/fretta/report.json` and `build/signoff/fretta/spec/values.csv`. In every bench that holds it the residue amplifier is its extracted layout, and every other block is its schematic (transistors with junction areas and estimated wire loads). The amplifier rows give the worse of -40 and 85 C at each corner.

| Row | Limit | tt | ss | ff | Netlist, bench |
|---|---|---|---|---|---|
| Eight levels, largest error from the endpoint line | at most 2 LSB | 0.54 | 0.57 | 0.99 | extracted core, levels |
| Eight levels, 5 mismatch samples at tt | at most 2 LSB | worst 0.88 | | | extracted core, levels |
| First conversion after the supply ramp against the second | at most 2 LSB | 1 | 1 | 1 | extracted core, levels |
| Power while converting, logic excluded | at most 90 uW | 35.9 | (33.9) | (40.5) | extracted core, levels |
| Span of the endpoint line (project row) | at least 2 Vpp | 2.083 | 2.096 | 2.067 | extracted core, levels |
| Residue amplifier DC gain | at least 60 dB | 72.3 | 73.5 | 67.9 | extracted core, ota_ac |
| Phase margin, worse of amplification and reset | at least 60 deg | 68.1 | 65.7 | 63.5 | extracted core, ota_loop |
| Common-mode phase margin, same conditions | at least 60 deg | 73.4 | 74.9 | 72.8 | extracted core, ota_loop |
| Residue settling error at the end of the 1 us phase | at most 0.25 LSB2 | 0.023 | 0.119 | 0.022 | extracted core, residue |
| Inter-stage gain error seen by stage 2 (project row) | at most 1 % | 0.26 | 0.12 | 0.36 | extracted core, residue |
| Input-referred noise at 85 C, estimate from .noise | at most 200 uV | 111.2 | 103.2 | 119.3 | extracted core, noise |
| Largest voltage across an input-switch device (project row) | at most 1.95 V | 1.83 | 1.89 | 1.92 | schematic, switch_stress |
| Stage-1 comparator offset, 3 sigma of 30 samples (project row) | within +-4.5 mV | -2.96 / +2.31 | | | extracted core, mismatch |
| Amplifier offset at the stage-2 input, 3 sigma of 30 samples (project row) | within +-3.75 mV | -5.27 / +4.59 | | | extracted core, mismatch (missed) |
| SNDR, -1 dBFS tone at 24.89 kHz | at least 66 dB (70 dB stretch) | 69.83 | 70.53 | 68.23 | model, parameters from the extracted core, model |
| SFDR and ENOB of the same tone (not bound) | | 75.5 dB, 11.31 | 77.9 dB, 11.42 | 71.8 dB, 11.04 | model, model |
| Model codes against the transistors at the eight levels | at most 2 LSB | 2 | 1 | 1 | model against extracted core, levels |
| Logic bench and Icarus reset test failures | 0 | 0 | | | model with ideal parameters, logic |
| Setup and hold slack of the routed logic, 5 % derate | at least 0 ns | 5.51 / 0.20 | | | routed netlist, slow and fast Liberty, flow |
| Routing violations of the logic | 0 | 0 | | | routed netlist, flow |

The power row binds at tt only, and the ss and ff figures in parentheses come from the same runs. The SNDR stretch row (70 dB) is met at ss only and gates nothing. The agreement row is met at tt with no margin, and the cause of its last code is not found (section 4.10 of `doc/failures.rst`). The amplifier's offset row is missed and stands in `signoff/pending` with its figure after three recorded attempts (section 3 of `doc/failures.rst`); the same seeds read -3.63/+3.82 mV before the stage-1 comparator was resized, because the draws that reach the amplifier follow the devices ahead of it in the netlist. The drawn core alone, between kit MIM capacitors equal to its source and load, passes `signoff run signoff/residue_amp.toml`: zero DRC errors in KLayout and Magic, an LVS match, and an open-loop gain of 67.9 dB at its worst (ff, 85 C) on the extracted netlist. The four planted faults are caught: the input switch's body left on vss fails `switch_stress`, the Cx quarter units drawn whole fail `sndr` at every corner, S2 opening with S1 fails the logic bench, and a Cf unit drawn on the wrong side fails LVS.

The following table gives the power at tt by supply, from the same levels run. The analog blocks add up to the power row. The logic runs in Icarus and draws nothing there, so its figure is the flow's estimate on the routed netlist at tt with a 1 MHz clock and a stated switching activity (flow bench, CI run), which errs high because it counts the gated clocks as always running.

| Supply | uW |
|---|---|
| residue_amp | 32.84 |
| ibias | 1.82 |
| residue_phases | 0.52 |
| comparators | 0.49 |
| vrefp, vrefn, vcm | 0.16 |
| sar_dac1, sar_dac2, bootstrap_switch | 0.04 |
| Analog total (power row) | 35.88 |
| Logic, estimate from the routed netlist | 5.98 |
| Converter total | 41.86 |

Of the 111.2 uV of noise at tt and 85 C, stage-1 sampling gives 75 uV, the residue amplifier 66 uV, the stage-2 comparator 47 uV and stage-2 sampling 13 uV (noise bench, CI run). The sampling terms come from the integrated .noise of the charge that each tracking network takes on, which holds every parasitic of the switches and plates. The kit's channel noise of a switch in triode makes that charge read low, so these terms read high. The estimate leaves out the stage-1 comparator, whose noise the redundancy absorbs, and the noise of the references.

`doc/datasheet.rst` gives the converter as a datasheet, with its figures and plots generated from the CI run by `make datasheet`, and `doc/model.rst` describes the real-number model and its parameters.

The crossed corners (ff hot at 1.71 V, ss hot at 1.89 V, sf and fs at both temperature ends, passives against transistors) were run outside CI on each block's shortest bench with the final sizes and the extracted residue amplifier (`make crossings`, SIGNOFF PASS), and every row held. `doc/corners.rst` gives the figures. The comparator and stage1_hold benches are not run by `signoff`, because no row names them. They serve the design work (the stage-1 sample, step and hold of section 6 of `doc/failures.rst`).

### 2.1 CPU time

The whole `.ci/run` took 122.4 CPU minutes (121.1 user and 1.3 system) and 20.8 minutes on 8 cores, on a clean clone with HOME empty, which is about 61 minutes on 2 cores. Three earlier runs with the same circuits and benches took 112.4, 118.0 and 128.8 CPU minutes (the last with a logic bench that stopped early on a parameter file), so CPU time varies by about 15 % from run to run against the budget of 150. The following table gives the CPU time of one run of each bench with one ngspice thread, model loading included, as measured with `time signoff sim signoff/fretta.toml BENCH --corner C`.

| Bench | Runs in CI | CPU time a run |
|---|---|---|
| levels | 8 (tt, ss, ff, and 5 mismatch samples at tt, which skip the model) | 4.2 to 6.4 min for the converter, 6.7 min at tt with the model's decks |
| residue | 9 (each corner at -40 C, 85 C and its own temperature) | 36 to 49 s |
| ota_ac | 6 | 43 to 61 s |
| ota_loop | 6 | 51 to 75 s |
| noise | 3 | 40 s |
| model | 3, and 3 more for the planted fault | 98 s |
| mismatch | 30 samples at tt | 16.5 to 18.2 s a sample |
| switch_stress | 3, and 3 more for the planted fault | 6 to 11 s |
| logic | 1, and 1 more for the planted fault | 23 s |
| flow | 1 | 5.5 min |
| residue_amp.toml, whole | 1 | 76 to 96 s |

The levels run aims at 5 CPU minutes and stands above it after three recorded attempts (section 6 of `doc/failures.rst`). A mismatch sample aims at 20 CPU seconds. Three samples (3, 15 and 22 at tt, extracted core, stage-1 comparator at its stage-1 sizes) took 16.5 to 18.2 CPU s each, rerun alone with ngspice and the start-up file that `signoff` writes, of which about 7 s is the loading of the kit's models.

## 3 Set-up and use

Two commands do all the set-up on a fresh machine and run the work. The first runs the main job, the whole ADC converting eight levels at the typical corner; the second runs the tests.

```
make sim
make test
```

Both install the Python packages of `requirements.txt`, build the logic and draw the residue amplifier (`make layout`, which writes `build/layout/residue_amp.gds`) first. The benches that run the real-number model compile it in their own run folders. `make sim` then runs `signoff sim signoff/fretta.toml levels --corner tt`. `make test` runs the pytest tests, then `signoff run` on every configuration in `signoff/` but the crossed corners, and prints `signoff/pending`. Continuous integration runs `.ci/run`, which also installs the Debian packages and then calls `make test`.

Other targets serve the design work:

| Target | Action |
|---|---|
| `make datasheet` | Rebuilds `doc/datasheet_figures.rst` and the `doc/datasheet_*.png` plots from the last sign-off run in `build/signoff` (run `make test` first); fails when `build/signoff/fretta/report.json` is missing |
| `make flow` | Takes the logic through the kit's stock OpenROAD flow (sky130hd) and prints its slack, routing violations and power estimate |
| `make logic-bench` | Runs the logic's self-checking bench around the model and the Icarus reset test |
| `make crossings` | Runs the crossed corners (about 45 CPU minutes), recorded in `doc/corners.rst` |
| `make gain-mismatch` | Runs the inter-stage gain error under mismatch (about 8 CPU minutes), recorded in `doc/corners.rst` |
| `make picture` | Renders the layout picture |

`signoff run` judges the GDS as it stands, so run `make layout` after a change to the layout script.

The project needs these tools of the machine image: ngspice 45 with XSPICE and the Icarus co-simulation library (`ivlng.so`), Icarus Verilog 13, Magic with the sky130A PDK under `$PDK_ROOT`, KLayout and its Python module under `$PYTHON_EXE`, OpenROAD with Yosys and the OpenROAD flow scripts under `$FLOW_HOME`, and `signoff`, the sign-off command. `signoff` judges every row of the specification at the typical, slow and fast corners. The last line of its output is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the pending list.

## 4 Layout of the repository

| Path | Content |
|---|---|
| spice/ | Leaf cells, the analog wiring and the logic wrapper, and the generators of the two DAC netlists |
| layout/ | Magic Tcl script of the residue amplifier and the script that renders its picture |
| rtl/ | SAR logic in SystemVerilog |
| model/ | Real-number SystemVerilog model of the analog path around the logic |
| flow/ | OpenROAD flow script of the logic, with its SDC and settings |
| benches/ | ngspice testbenches: levels, ota_ac, ota_ac_core, ota_loop, residue, mismatch, switch_stress, stage1_hold, comparator, the model's parameter deck and the noise decks |
| fretta/ | Measurement scripts in Python (levels, noise, switch stress, model, logic, datasheet) and the helpers that run their decks |
| tests/ | pytest tests of the measurement scripts with their cases, the logic's testbenches and the planted faults |
| signoff/ | Sign-off configurations, locked limits and the pending list |
| doc/ | Datasheet, real-number model, design review table, design failures, crossed corners and the plots |

## 5 Open items

Two items of `signoff/pending` are missed after three recorded attempts each: the amplifier's offset under mismatch and the levels run's CPU aim. `make test` prints the list. `signoff run` names a configuration SIGNOFF OPEN when every failure is on that list, and only SIGNOFF PASS is signed off.
