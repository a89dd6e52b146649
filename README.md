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
| residue_amp | S1, Cf = 8 Cu1 with reset, two-stage Miller OTA with a standard-threshold NMOS input pair, switched-capacitor CMFB, power-on precharge | drawn, `layout/residue_amp.tcl` |
| comparator | NMOS-input StrongARM with NAND latch, used in both stages; stage 1 passes a larger pair and latch for its offset | schematic |
| sar_dac2 | S2 transmission gates, 3 + 4 bit attenuation DAC with Cu2 = 31 fF (the stage-1 unit), Cx = 24 Cu2 less the top-plate parasitic, top plates cleared to vcm and each bridge node to the reference that its sub-array holds at mid code | schematic |

`spice/sar_dac1.spice` and `spice/sar_dac2.spice` are written by the scripts in `spice/generators/`. Each block has its own supply port in `spice/fretta_analog.spice`, so that the levels bench reads the power of each.

The residue amplifier is drawn by a Magic Tcl script from the kit's device generators, with the 16 Cf units in a common-centroid array ringed by dummies, the input pair common-centroid, the loads and the output stage interleaved with dummies, the mirror units in one row, and the two halves' tracks mirrored so that each output lies between the tail and a vss track at the same spacing. Every bench that holds it simulates its extracted netlist. The picture below is made from the GDS by `make picture` (`layout/render.py`).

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

The following table gives the figures of the converter from the CI run, that is `signoff run signoff/fretta.toml` as `make test` calls it on a clean clone of commit 41a56e7 (SIGNOFF PASS, 23 of 23 rows and 3 of 3 planted faults), whose figures are in `build/signoff/fretta/report.json` and `build/signoff/fretta/spec/values.csv`. In every bench that holds it the residue amplifier is its extracted layout, and every other block is its schematic (transistors with junction areas and estimated wire loads). The amplifier rows and the inter-stage gain give the worse of -40 and 85 C at each corner. The phase margins come from the loop-gain bench that cuts each loop at the gates where its forward path starts, in a copy of the netlist under test, so that every parasitic of the return path stays in the loop. At tt and 85 C its amplification loop gain reads 53.1 dB at 1 kHz on the extracted core, with 56.1 dB for its voltage half and 63.2 dB for its current half, and 51.6 to 54.2 dB over the corners.

| Row | Limit | tt | ss | ff | Netlist, bench |
|---|---|---|---|---|---|
| Eight levels, largest error from the endpoint line | at most 2 LSB | 0.61 | 0.57 | 0.49 | extracted core, levels |
| Eight levels, 5 mismatch samples at tt | at most 2 LSB | worst 0.73 | | | extracted core, levels |
| First conversion after the supply ramp against the second | at most 2 LSB | 1 | 1 | 1 | extracted core, levels |
| Power while converting, logic excluded | at most 90 uW | 35.6 | (33.5) | (39.9) | extracted core, levels |
| Span of the endpoint line (project row) | at least 2 Vpp | 2.083 | 2.096 | 2.066 | extracted core, levels |
| Residue amplifier DC gain | at least 60 dB | 77.6 | 77.7 | 75.7 | extracted core, ota_ac |
| Phase margin, worse of amplification and reset | at least 60 deg | 68.3 | 65.4 | 63.1 | extracted core, ota_loop |
| Common-mode phase margin, same conditions | at least 60 deg | 70.1 | 71.9 | 68.2 | extracted core, ota_loop |
| Residue settling error at the end of the 1 us phase | at most 0.25 LSB2 | 0.070 | 0.213 | 0.024 | extracted core, residue |
| Inter-stage gain error seen by stage 2 (project row) | at most 1 % | 0.32 | 0.23 | 0.69 | extracted core, residue |
| Stage-2 top-plate drift in one decision cycle, bits 5 to 0 set (project row) | at most 0.125 LSB2 | 0.0007 | 0.0017 | 0.0031 | schematic, stage2_hold |
| Stage-2 top-plate drift over those six cycles (project row) | at most 0.125 LSB2 | 0.0029 | 0.0064 | 0.0133 | schematic, stage2_hold |
| Input-referred noise at 85 C, estimate from .noise | at most 200 uV | 136.5 | 119.9 | 153.5 | extracted core, noise |
| Largest voltage across an input-switch device (project row) | at most 1.95 V | 1.83 | 1.89 | 1.92 | schematic, switch_stress |
| Stage-1 comparator offset, 3 sigma of 30 samples (project row) | within +-4.5 mV | -2.93 / +2.29 | | | extracted core, mismatch |
| Amplifier offset at the stage-2 input, 3 sigma of 30 samples (project row) | within +-3.75 mV | -2.86 / +2.46 | | | extracted core, mismatch |
| SNDR, -1 dBFS tone at 24.89 kHz | at least 66 dB (70 dB stretch) | 69.63 | 70.45 | 68.03 | model, parameters from the extracted core, model |
| SFDR and ENOB of the same tone (not bound) | | 75.3 dB, 11.27 | 77.5 dB, 11.41 | 71.7 dB, 11.01 | model, model |
| Model codes against the transistors at the eight levels | at most 2 LSB | 2 | 1 | 1 | model against extracted core, levels |
| Logic bench and Icarus reset test failures | 0 | 0 | | | model with ideal parameters, logic |
| Setup and hold slack of the routed logic, 5 % derate | at least 0 ns | 5.51 / 0.21 | | | routed netlist, slow and fast Liberty, flow |
| Routing violations of the logic | 0 | 0 | | | routed netlist, flow |

The power row binds at tt only, and the ss and ff figures in parentheses come from the same runs. The SNDR stretch row (70 dB) is met at ss only and gates nothing. The agreement row is met at tt with no margin, and the cause of its last code is not found (section 4.10 of `doc/failures.rst`). The worst mismatch sample of the levels rows reads 0.73 LSB. The stage-2 drift rows read the top plates held while the sub-array bits are set, with each bridge node cleared to the reference that its sub-array holds at mid code (section 2.5 of `doc/failures.rst`). The settling row has its least margin at ss and 85 C (0.213 against 0.25 LSB2). That figure is read with a 50 ns step cap, because the earlier 500 ns cap read the settling error at about half its converged value (section 4.12 of `doc/failures.rst`). The inter-stage gain row is judged at both ends of the temperature range at each corner, as the other amplifier rows are. The amplifier's offset row is met since the input pair, the loads and their diode became standard-threshold devices at the same sizes (section 3.11 of `doc/failures.rst`). With no mismatch drawn the extracted core reads an offset of -0.051 mV (`signoff sim signoff/fretta.toml mismatch --corner tt --samples 0`), the part that only the layout's asymmetry makes. The drawn core alone, between kit MIM capacitors equal to its source and load, passes `signoff run signoff/residue_amp.toml`: zero DRC errors in KLayout and Magic, an LVS match, and an open-loop gain of 75.7 dB at its worst (ff, 85 C) on the extracted netlist. The four planted faults are caught: the input switch's body left on vss fails `switch_stress`, the Cx quarter units drawn whole fail `sndr` at every corner, S2 opening with S1 fails the logic bench, and a Cf unit drawn on the wrong side fails LVS.

The following table gives the power at tt by supply, from the same levels run. The analog blocks add up to the power row. The logic runs in Icarus and draws nothing there, so its figure is the flow's estimate on the routed netlist at tt with a 1 MHz clock and a stated switching activity (flow bench, CI run), which errs high because it counts the gated clocks as always running.

| Supply | uW |
|---|---|
| residue_amp | 32.76 |
| ibias | 1.82 |
| comparators | 0.57 |
| residue_phases | 0.15 |
| vrefp, vrefn, vcm | 0.16 |
| sar_dac1, sar_dac2, bootstrap_switch | 0.11 |
| Analog total (power row) | 35.57 |
| Logic, estimate from the routed netlist | 5.38 |
| Converter total | 40.95 |

The phase generator draws 0.15 uW, against 0.48 uW while the CMFB was clocked in every cycle. The earlier charge tolerance of 2e-14 moved the small dynamic powers by up to 0.2 uW a block (section 6.7 of `doc/failures.rst`), and the three smallest supplies summed to slightly below zero. With 5e-15 they read 0.11 uW.

Of the 136.5 uV of noise at tt and 85 C, stage-1 sampling gives 75 uV, the residue amplifier 75 uV, the charge that the Cf reset leaves on the summing nodes 71 uV, the stage-2 comparator 47 uV and stage-2 sampling 13 uV (noise bench, CI run). The sampling terms come from the integrated .noise of the charge that each tracking network takes on, which holds every parasitic of the switches and plates. The Cf reset term is integrated in the same way and also holds the amplifier's own noise in the reset phase, which the opening reset freezes on the summing nodes. The kit's channel noise of a switch in triode makes that charge read low, so these terms read high. The estimate leaves out the stage-1 comparator, whose noise the redundancy absorbs, and the noise of the references.

`doc/datasheet.rst` gives the converter as a datasheet, with its figures and plots generated from the CI run by `make datasheet`, and `doc/model.rst` describes the real-number model and its parameters.

The crossed corners (ff hot at 1.71 V, ss hot at 1.89 V, sf and fs at both temperature ends, passives against transistors) were run outside CI on each block's shortest bench with the final sizes, the extracted residue amplifier and the loop-gain bench cut at the gates, with the stage-2 hold bench at every crossing and the whole converter on eight evenly spaced levels at 0.9 V common mode at ff, 1.71 V and 85 C, where it reads 0.71 LSB (`make crossings` on a clean clone of commit 41a56e7, SIGNOFF PASS, 59.9 CPU minutes on the Intel Xeon host), and every row held. `doc/corners.rst` gives the figures. The comparator and stage1_hold benches are not run by `signoff`, because no row names them. They serve the design work (the stage-1 sample, step and hold of section 6 of `doc/failures.rst`).

### 2.1 CPU time

The CPU figures below were measured on an AMD EPYC host (`lscpu`: "AMD EPYC", 8 cores, one thread a core), except where a figure names an Intel Xeon Processor at 2.00 GHz (`lscpu`: "Intel(R) Xeon(R) Processor @ 2.00GHz", 8 cores). The slowest host seen, a 2.0 GHz Xeon, ran `signoff sim signoff/fretta.toml levels --corner tt --samples 0` of commit 8e6a940 in 751 CPU s, where the AMD EPYC host ran it in 523 s (519 user and 4 system), the Intel Xeon host of the latest CI run in 485 s (480 user and 5 system, alone on the host) and an earlier Intel Xeon host in 427 s. Figures here are therefore scaled by 1.44 to that host, those of the latest CI run by 1.55 and those of the earlier Xeon by 1.76. Small decks ran relatively slower on the AMD EPYC host than the levels deck (a mismatch sample took 24 CPU s against 14 s on the earlier Xeon), so the one ratio is an estimate for them.

The whole `.ci/run` on a clean clone of commit 41a56e7 with HOME empty took 104.2 CPU minutes (6167.7 s user and 84.1 s system) and 17.7 minutes on the 8 cores of the Intel Xeon host, about 161 CPU minutes on the slow host against 180, or about 81 minutes on 2 cores of that speed. Three earlier clean-clone runs on the AMD EPYC host (commits 7c5840f, 36c3147 and d71eaf6, before the stage-2 hold bench) took 101.9 to 122.8 CPU minutes (147 to 177 on the slow host) with the same work in each, because CPU time there grows with the load beside a run: the first 52 us of the levels run at tt took 76 CPU s alone, 115 to 116 s with three others beside it and 126 s with four. Each of these runs had every bench side by side on 8 cores. The parts below, measured two runs at a time, add up to about 87 CPU minutes (126 on the slow host) before set-up, builds and the drawn core's configuration. The following table gives each part of it against its share on the slow host. Each part was measured with `time signoff sim -j 2 signoff/fretta.toml BENCH ...` with the benches as committed, two runs at a time as on the 2-core target. Runs side by side on all 8 cores of this host read up to a third higher.

| Part | Runs | CPU minutes here | Slow host | Share on the slow host |
|---|---|---|---|---|
| levels (tt, ss, ff with the model's path deck; five samples at tt without) | 8 | 52.7 | 75.7 | 50 (missed) |
| mismatch | 30 | 9.5 | 13.8 | 15 |
| model, and its planted fault | 3 + 3 | 7.0 (3.5 measured for three runs) | 10.1 | 14 |
| residue, ota_ac, ota_loop | 18 | 11.1 | 16.0 | 21 |
| noise, switch_stress, logic, and their faults | 7 + 4 | 2.5 (1.9 measured without the faults) | 3.6 | 8 |
| stage2_hold | 3 | 0.2 on the Intel Xeon host | 0.3 | within the 8 above |
| flow (`python3 flow/run.py` alone) | 1 | 4.6 to 4.7 | 6.6 to 6.7 | 10 |
| residue_amp.toml (DRC, LVS, extraction, ota_gain on the core, layout fault) | 1 cell | 1.3 on the earlier Xeon | 2.2 | 20 |
| set-up, builds, layout, pytest | | not measured apart | | 20 |

The levels runs miss their share and stand in `signoff/pending` with these figures. The amplifier benches and the mismatch samples read 15.3 and 12.0 CPU minutes here when other simulations ran beside them, above their shares once scaled, and 11.1 and 9.5 on a quiet host. The logic clocks the CMFB only in the five cycles before each amplification, which took 18 % of the time points out of a levels run (section 6.5 of `doc/failures.rst`). The levels deck's earlier charge tolerance of 2e-14 with device bypass moved codes by up to 2 in six of the eight runs, and the deck now runs with 5e-15 and no bypass, whose codes equal those of tighter runs in all eight, at about 1.4 times the CPU time (section 6.8). Its reltol of 1e-4 is converged the same way: 2e-4 took a fifth of the Newton iterations out but moved codes in four of the eight runs, and 5e-5 reads the same codes in all eight. A profile puts 86 % of a run's time points within 20 ns of a clock edge, where the comparators decide, and three quarters of its time in loading its 398 transistors, so the runs can't be halved without fewer conversions or devices than the locked rows and the drawn core hold (section 6.5). The flow's detailed router reuses the pin access that global route has stored, which took about a fifth off the flow with the same routing. The amplifier benches' pre-transients are capped at 50 ns, the noise bench runs one transient for the amplifier and the Cf reset, and the inter-stage gain row is judged at both ends of the temperature range, as before.

The following table gives the CPU time of one run of each bench with one ngspice thread, model loading included.

| Bench | Runs in CI | CPU time a run | Time-out (`minutes`) |
|---|---|---|---|
| levels | 8 (tt, ss, ff, and 5 mismatch samples at tt, which skip the model) | 6.6 min on average, two at a time, model's path deck included at tt, ss and ff | 40 |
| residue | 6 (each corner at -40 and 85 C) | 48 to 55 s, two at a time | 8 |
| ota_ac | 6 | 20 to 27 s, two at a time | 30 |
| ota_loop | 6 | 27 to 50 s, two at a time | 30 |
| noise | 3 | 27 to 31 s, two at a time | 30 |
| model | 3, and 3 more for the planted fault | 62 to 78 s, two at a time | 10 |
| mismatch | 30 samples at tt | 24 s, two at a time | 30 |
| switch_stress | 3, and 3 more for the planted fault | 5 s, two at a time | 30 |
| stage2_hold | 3 | 4 s on the Intel Xeon host | 30 |
| logic | 1, and 1 more for the planted fault | 15 s | 30 |
| flow | 1 | 4.6 to 4.7 min | 36 |
| residue_amp.toml, whole | 1 | 75 s on the earlier Xeon | 30 for each bench |

Every time-out is at least three times the bench's CPU time on the slow host, and `fretta/spicerun.py` keeps no time-out of its own, so a run that `signoff` stops fails as a time-out.

## 3 Set-up and use

Two commands do all the set-up on a fresh machine and run the work. The first runs the main job, one nominal run of the whole ADC converting eight levels at the typical corner; the second runs the tests.

```
make sim
make test
```

Both install the Python packages of `requirements.txt`, build the logic and draw the residue amplifier (`make layout`, which writes `build/layout/residue_amp.gds`) first. The benches that run the real-number model compile it in their own run folders. `make sim` then runs `signoff sim signoff/fretta.toml levels --corner tt --samples 0`, which leaves out the five mismatch samples. `make test` runs the pytest tests, then `signoff run` on every configuration in `signoff/` but the crossed corners, and prints `signoff/pending`. It writes a stamp (the commit and the digest of the residue amplifier's GDS) into each configuration's run folder. Continuous integration runs `.ci/run`, which also installs the Debian packages and then calls `make test`.

Other targets serve the design work:

| Target | Action |
|---|---|
| `make datasheet` | Rebuilds `doc/datasheet_figures.rst` and the `doc/datasheet_*.png` plots from the last sign-off run in `build/signoff` (run `make test` first); fails when `build/signoff/fretta/report.json` is missing, and refuses a drawn-core run and a converter run whose stamps are missing or name another commit or GDS digest |
| `make flow` | Takes the logic through the kit's stock OpenROAD flow (sky130hd) and prints its slack, routing violations and power estimate |
| `make logic-bench` | Runs the logic's self-checking bench around the model and the Icarus reset test |
| `make crossings` | Runs the crossed corners (about 60 CPU minutes), recorded in `doc/corners.rst` |
| `make gain-mismatch` | Runs the inter-stage gain error under mismatch (about 11 CPU minutes), recorded in `doc/corners.rst` |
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
| benches/ | ngspice testbenches: levels, ota_ac, ota_ac_core, ota_loop (run by `fretta/loop_gain.py` on a copy of the netlist cut at the gates), residue, mismatch, switch_stress, stage1_hold, stage2_hold, comparator, the model's parameter deck and the noise decks |
| fretta/ | Measurement scripts in Python (levels, loop gain, noise, switch stress, model, logic, datasheet, run stamps) and the helpers that run their decks and copy cells |
| tests/ | pytest tests of the measurement scripts with their cases, the logic's testbenches and the planted faults |
| signoff/ | Sign-off configurations, locked limits and the pending list |
| doc/ | Datasheet, real-number model, design review table, design failures, crossed corners and the plots |

## 5 Open items

Every locked row and every project row is met, and both configurations end SIGNOFF PASS. One item of `signoff/pending` remains: the levels runs stand above their CPU share on the slow host, after the recorded attempts of section 6.5 of `doc/failures.rst`, which show the share out of reach with the tolerances that convergence requires. `make test` prints the list. `signoff run` names a configuration SIGNOFF OPEN when every failure is on that list, and only SIGNOFF PASS is signed off.
