# pukeko-front

pukeko-front is a charge-sensitive readout channel for one strip of a Micromegas-type gaseous detector, built as hard IP on IHP SG13G2 with sg13_hv devices at 3.3 V (3.0 to 3.6 V, -20 to 85 C). A charge amplifier integrates the strip charge on a 100 fF feedback capacitor. An attenuating current conveyor stands in for its 20 Mohm feedback resistor, and the conveyor's second output, scaled by M = Cz/Cf = 10, drives the pole-zero node, so the amplifier's 2 us decay is cancelled by a capacitor ratio and a mirror ratio alone. A Sallen-Key stage shapes the pulse to a peak about 100 ns after the charge, a 15.9 MHz low-pass behind it removes the shaper's noise above the signal band, and a continuous-time discriminator with release-side hysteresis gives the hit output.

The channel is drawn as one hard macro, 247.0 um wide (the pitch of a multi-channel array) and 976.8 um tall, with its pins on the edges and a LEF abstract. Its three blocks are drawn in Magic, each by its own script and with its own sign-off: the core (charge amplifier, conveyor and pole-zero network), the shaper and the discriminator. Every channel bench simulates each block from its lean extraction, which `make lean` writes from the kit's Magic extraction of the block's current GDS with parallel fingers merged and the wiring capacitance kept, and the straps between the blocks as loads taken from the macro's extraction (`doc/extracted.rst`, `doc/layout.rst`). The whole macro's extraction runs the function sequence at the least threshold at every corner. A Python model with parameters fitted to block runs at each corner gives ENC against detector capacitance, INL and time over threshold, and is compared with the transistors in CI. The datasheet is `doc/datasheet.rst`.

## 1 Block diagram

```
          Cf 100 fF
        +----||-----+
        |           |
 in ----+--[ CSA ]--+-- fb = csa_out --+--[ Cz ]---+-- pz --[ Sallen-Key, gain 3 ]--[ low-pass ]-- aout --[ discriminator ]-- dout
 20 pF  |              |               |        Cp | Rp      Rs1 Rs2 Cs1 Cs2          2.01 kohm               |
        |          [ conveyor ]        |           |         two-stage op-amp          4.99 pF          vth, ihyst
        +--- out1 -----+ +-- out2 -----+-----------+
        +--- restore --+   (out2 = M x out1, restore and recovery copied M times too)
```

| Cell | View | Contents |
|---|---|---|
| csa | xschem leaf `cells/csa.sch` | folded-cascode OTA, 3.2 mm sg13_hv PMOS input in eight units, Cf, output follower, filtered bias |
| conveyor | xschem leaf `cells/conveyor.sch` | level shift and flipped follower onto 200 kohm, out1 (1/100), out2 (10/100), balancing sinks, restore path with a trip that follows a replica of the follower's ceiling, recovery sink |
| opamp | xschem leaf `cells/opamp.sch` | two-stage Miller op-amp, 480/2 um PMOS input pair, filtered bias |
| discriminator | xschem leaf `cells/discriminator.sch`, layout `layout/discriminator.tcl` | PMOS-input comparator, switched hysteresis current, CMOS output; NMOS bodies on a port sub, tied to vss in the channel; pins aout vth ihyst dout vdd vss ib sub |
| core | SPICE `cells/core.spice`, layout `layout/core.tcl` | csa, conveyor and the pz network (Cz, Cp, Rp); pins in, fb, csa_out, pz, vref, vdd, vss, ib_csa, ib_conv |
| shaper | SPICE `cells/shaper.spice`, layout `layout/shaper.tcl` | op-amp, Sallen-Key network and the aout low-pass; pins pz aout vref vdd vss ib_shp out fb, with out (the op-amp's output) and fb (the node that feeds the network and the low-pass) joined above |
| channel | SPICE `cells/channel.spice`, macro `layout/channel.tcl` | core (fb and csa_out joined), shaper (out and fb joined) and discriminator (sub on vss), with the straps' loads; the macro stacks the three blocks' GDS in one column |

Every current that the conveyor returns to `in` (out1, the restore path and the recovery sink) also reaches `pz`, M times larger. The pole-zero cancellation therefore holds through overloads, and a 1 pC charge gives one dout pulse and a normal 5 fC response 10 us later. The layouts of the three blocks and the macro are described in `doc/layout.rst`.

<img src="doc/plots/channel_layout.png" width="200" alt="Channel macro">  <img src="doc/plots/shaper_layout.png" width="300" alt="Shaper">  <img src="doc/plots/discriminator_layout.png" width="200" alt="Discriminator">

The macro (left): the core at the bottom, the shaper and the discriminator above it, straps on the right. The shaper (middle) and the discriminator (right) are shown at their own scale.

## 2 Results

The table gives each row of the specification and the project's own rows, with the worst value over the four corners (tt; ss_hot at 3.0 V and 85 C; ss_cold at 3.0 V and -20 C; ff_cold at 3.6 V and -20 C, each with its resistor and capacitor corner). Every figure comes from the transistors, with the core, the shaper and the discriminator each from the lean extraction of its drawn layout and the straps between them as the loads that the macro's extraction gives (`cells/channel.spice`), except the model rows, which come from the Python model fitted to block runs at the same corner, and function_threshold_min, which comes from the lean extraction of the whole macro. The run is `signoff run` on each configuration within the `.ci/run` of a fresh clone of commit 222f3c6 with an empty HOME on 2026-12-24 (every configuration's last line `SIGNOFF PASS`). Mismatch rows use 30 fixed-seed samples at tt. The datasheet (`doc/datasheet.rst`) gives every row with its least, typical and greatest value, and `doc/extracted.rst` (section 5) gives every row at each corner before and after the shaper and the discriminator were drawn.

| Row | Limit | Worst | At | Range over corners |
|---|---|---|---|---|
| enc (.noise estimate) | at most 900 e- | 556.8 e- | ss_hot | 451.1 to 556.8 |
| inl, 1 to 60 fC | at most 1 % | 0.368 % | ff_cold | 0.187 to 0.368 |
| peaking_time | 70 to 140 ns | 121.5 ns (84.7 ns) | ss_hot (ff_cold) | 84.7 to 121.5 |
| undershoot, 20 fC | at most 2 % | 0.024 % | ss_cold | 0.010 to 0.024 |
| baseline_shift, 16 fC at 100 kHz | at most 3 % | 0.009 % | ff_cold | 0.006 to 0.009 |
| threshold_offset | sigma at most 0.35 fC | 0.208 fC | tt, 30 samples | |
| power | at most 13 mW | 10.46 mW | tt | |
| function_typical, function | 0 errors | 0 | every corner | |
| csa_stability | at least 45 deg | 79.3 deg | ss_cold | 79.3 to 84.3 |
| shaper_stability (the drawn shaper's loop, broken between its out and fb pins) | at least 45 deg | 69.6 deg | ff_cold | 69.6 to 84.2 |
| startup | at most 100 us | 76.7 us | ff_cold | 74.5 to 76.7 |
| model_agreement | at most 3 % | 2.18 % | ff_cold | 1.01 to 2.18 |
| model_enc (own), the model's ENC against the .noise estimate | at most 10 % | 2.70 % | ss_hot | 1.60 to 2.70 |
| model_peaking_time (own) | 70 to 140 ns | 121.0 ns (82.8 ns) | ss_hot (ff_cold) | 82.8 to 121.0 |
| overload_recovery (own) | at most 10 % | 0.243 % | ss_hot | 0.081 to 0.243 |
| function_hysteresis_max (own) | 0 errors | 0 | every corner | |
| function_threshold_min (own, signoff/macro.toml, whole macro's extraction) | 0 errors | 0 | every corner | |
| function_near_threshold (own) | exactly 1 dout pulse | 1 | every corner | |
| undershoot_mismatch (own) | at most 2 % in every sample | 0.091 % | tt, 30 samples | |
| startup_ringing (own) | at most 1 swing | 1 | every corner | |
| enc_stretch (stretch) | at most 650 e- | 556.8 e-, met | ss_hot | 451.1 to 556.8 |
| inl_80fc (stretch) | at most 1 % | 0.481 %, met | ff_cold | 0.241 to 0.481 |

The INL at each corner, from 1 to 60 fC and from 1 to 80 fC, is 0.274 and 0.358 % at tt, 0.253 and 0.278 % at ss_hot, 0.187 and 0.241 % at ss_cold, and 0.368 and 0.481 % at ff_cold (same run). The charge gain at aout is 11.18 mV/fC at tt, 10.50 to 11.82 over the corners (pulse bench, same run), 2 to 3 % above the figure with the shaper's schematic (10.94 mV/fC at tt); the cause of the drawn shaper's higher gain is open (failure note 5 of the shaper layout).

Each block has a configuration of its own in the same `.ci/run`, every one ending `SIGNOFF PASS`:

| Configuration | Checks | Own row | Figures |
|---|---|---|---|
| signoff/core.toml | DRC, LVS, pex, the layout fault (a Cz unit drawn as a dummy, refused where the lean netlist is made) | enc, restore_off, recovery_off | ENC 453.7 to 559.2 e-, restore gate at 1.000 of vdd, recovery gate 3.3 to 3.5 mV; 247.0 by 669.6 um |
| signoff/shaper.toml | DRC, LVS, pex, both resistor faults rebuilt and caught | shaper_gain, 12.3 to 16.4 mV/fC | 12.96 to 15.58 mV/fC; 233.1 by 164.7 um |
| signoff/discriminator.toml | DRC, LVS, pex | trip_delay, 18 to 38 ns | 19.9 to 27.3 ns; 101.6 by 76.5 um |
| signoff/macro.toml | DRC, LVS, pex, LEF | function_threshold_min on the whole macro's extraction | 0 wrong decisions at every corner; 247.0 by 976.8 um |

The startup bench prints the moment from which dout stays low (its last power-up edge) and the moment from which the channel is settled, counted from the start of the supply ramp (same run):

| Corner | dout valid from | restore released | settled |
|---|---|---|---|
| tt | 59.3 us | 59.2 us | 75.4 us |
| ss_hot | 55.5 us | 55.5 us | 74.5 us |
| ss_cold | 56.2 us | 56.1 us | 74.6 us |
| ff_cold | 62.1 us | 62.0 us | 76.7 us |

That `.ci/run` took 1674 s (27.9 minutes) of wall time and 8786 CPU-seconds (146.4 CPU-minutes, user plus sys, as `time` reported them) on this machine's 8 cores: building 24 s (the three blocks, the macro and five extractions), tests 9 s, and the two lanes of `signoff run` side by side: signoff/channel.toml 1621 s wall and 7971 CPU-s on six cores, and on two cores signoff/core.toml 70 s, discriminator.toml 30 s, macro.toml 314 s and shaper.toml 23 s one after another (GNU time, children included). `make crossings` and `make mismatch` ran at nice 19 on the same machine meanwhile, so the wall time is an upper bound. Before the shaper was listed, the `.ci/run` of a fresh clone of commit 8912573 took 1797 s wall and 8174 CPU-s (136.2 CPU-minutes), while two drawing workers and a model run shared the cores; the CI run of commit 358b923 on a quiet machine took 967 s and 105 CPU-minutes. On two cores the CPU time of the present run takes about 75 minutes, inside CI's 120.

The records outside CI are `doc/extracted.rst` (the lean netlist against the finger-by-finger extraction, the step limits, and section 5, the rows before and after the shaper and the discriminator were drawn), `doc/mismatch.rst` (`make mismatch`, 200 offset samples at tt), `doc/crossings.rst` (`make crossings`), `doc/model_curves.rst` (`make model-curves`) and `doc/error_budget.rst` (`make budget`). `make crossings` ran on the drawn blocks of commit 7839b4d and met every row at the seven corners: peaking time 94.5 to 111.7 ns at the crossings and 126.1 ns at ss_hot with 2 pF on aout, both loops at least 60.1 deg, start-up in 72.2 to 75.3 us with one swing, no wrong decision and one near-threshold pulse in every function run (ihyst 5 uA, 1 nA of leakage either way), and the restore trip 1.047 to 1.865 V above the csa_out baseline and 0.233 to 0.285 V under its ceiling (0.261 V at ss_cold). Its first run, on commit 461e852, lost the near-threshold pulse at ss_bcs_hot; the discriminator's tail was raised to 75 uA (failure note 5 of the discriminator layout). `make mismatch` on the three drawn blocks (sources of commit 222f3c6) gave a sigma of 0.214 fC over 200 samples, against 0.223 fC with the core alone drawn. `doc/model_curves.rst`, `doc/error_budget.rst` and the ENC split below ran with the core alone drawn and the shaper and the discriminator as schematics with estimated wire loads, and were not run again on the drawn blocks; each names its commit.

The ENC at tt splits as follows, from each device's own output spectrum in the noise bench of the CI run of commit 342173e (core drawn; shaper and discriminator schematics; `tools/enc_split.py` with the lean netlist, each line the root sum of squares of its devices), beside the plan's budget. `doc/error_budget.rst` gives the whole error budget.

| Source | Simulated (e- rms) | Budget (e- rms) |
|---|---|---|
| input device | 366 | 380 white, 120 1/f |
| Sallen-Key and gain resistors | 209 | 80, with the op-amp |
| op-amp | 198 | (in the line above) |
| folding sink and its degeneration | 145 | 190, with the cascode load |
| cascode, cascode load and fold clamp | 87 | (in the sink's line) |
| conveyor | 85 | 120 |
| Rp of the pz network | 79 | (in the resistors' line) |
| board source resistors (bench) | 73 | |
| sink gate bias and its filter (Mb1, Rb1, Rf1) | 69 | 100, with the line below |
| cascode gate feed of the CSA | 49 | not budgeted |
| other CSA bias and the follower | 48 | (in the line above) |
| aout low-pass | 14 | |
| discriminator | 3 | |
| total (root sum of squares; the bench's enc_e is 523.7) | 524 | 475 |

Every unmet figure and every part not built yet is listed in `signoff/pending`.

## 3 Pins

Each supply pin is fed through 1 ohm in the benches. Bias inputs sink a current from the bench into a diode-connected device.

The macro's pins are on its edges: `in` on the left edge beside the input device at the bottom (Metal3), the signal, reference and bias pins on the top edge (Metal5), and the supplies on TopMetal1 straps across the whole width (`doc/layout.rst`, section 2 of the macro).

| Pin | Type | Nominal | Conditions and function |
|---|---|---|---|
| in | analog input | about vdd - 0.7 V | detector strip; 20 pF detector to vss |
| vdd, vss | supply | 3.3 V, 0 V | charge amplifier, conveyor and shaper; 3.0 to 3.6 V |
| vddd, vssd | supply | 3.3 V, 0 V | discriminator and its output stage, apart from vdd and vss so that dout's edges stay off the input |
| ib_csa | bias | 10 uA | charge amplifier |
| ib_conv | bias | 10 uA | conveyor |
| ib_shp | bias | 10 uA | op-amp |
| ib_disc | bias | 10 uA | discriminator |
| ihyst | bias | 1 to 5 uA | release-side hysteresis, 3.1 to 4.3 mV per uA at aout over the corners and crossings (hysteresis bench of `make crossings`, drawn blocks, commit 7839b4d); below 1 uA a slow ramp chatters at ff_cold |
| vref | reference | 0.8 V | DC level of pz and aout; carries the shaper's feedback current, so it must be low impedance (bench: 100 ohm with 100 pF) |
| vth | reference | vref + 30 mV, 2.7 fC at the typical gain | threshold; at least vref + 5 mV per uA of ihyst + 12 mV, so that dout always releases |
| aout | analog output | vref + 11.2 mV/fC at tt (drawn blocks) | behind the on-chip low-pass (2.01 kohm, 4.99 pF); at most 2 pF of load, which moves the pole from 15.9 to 11.3 MHz and adds about 5 ns of peaking time at ss_hot; benches load it with 0.5 pF |
| dout | digital output | 0 or vddd | high from aout rising through vth until aout falls below vth minus the hysteresis; drives 1 pF |

The rising trip point is vth for every ihyst setting, so the threshold in charge does not depend on the hysteresis. The least threshold keeps the release level above the baseline with three sigma of threshold offset and 1 nA of detector leakage. No hysteresis is built in, so at the least ihyst the release lies 3.1 mV or more under vth.

## 4 Use

On a fresh machine of this kind, from the project's root:

```
make setup && export PATH=$PWD/build/venv/bin:$PATH && make pulse
make check
```

The first line installs the Python packages in `build/venv`, netlists the xschem cells, draws the three blocks and the macro, writes their lean netlists and runs the channel's pulse bench once at tt on it (`signoff sim signoff/channel.toml pulse --corner tt --samples 0`), printing its figures and the netlist that made them. The second is the test command that CI runs: it netlists the cells, draws the blocks and the macro, runs the pytest cases of the measurement code, runs `signoff run` on each configuration in `signoff/` (the channel's on six cores while the others run one after another on two), and prints `signoff/pending`. `.ci/run` installs the packages it needs and calls `make check`.

Other targets: `make layout` draws the core, the shaper and the discriminator into `build/layout/`, `make macro` assembles them into `build/layout/channel.gds` with its LEF abstract `channel.lef`, `make lean` writes the lean netlist of each block and of the macro into `build/lean/` (with the finger-by-finger ones beside them), `make picture` redraws the layout pictures in `doc/plots/`, `make pulse-mismatch` runs the pulse bench over the 30 samples of undershoot_mismatch, `make pulse-schematic` runs it on the core's schematic with estimated wire loads, `make crossings` (with `NETLIST=schematic` for the core's schematic) writes `doc/crossings.rst` (`python3 tools/crossings.py --netlist layout --resume` finishes a stopped run whose sources have not changed), `make mismatch` runs 200 offset samples at tt into `doc/mismatch.rst`, `make compare` writes `doc/extracted.rst`, `make model-curves` runs the model bench at the four corners into `doc/model_curves.rst` and its plots, and `make budget` runs the noise and linearity benches at the four corners, the model bench's block runs and 200 fixed seeds of each block offset deck into `doc/error_budget.rst`. These run outside CI; each record names the commit it ran on. `tools/plots.py` draws the datasheet's pulse, linearity and offset plots, and `tools/characteristics.py` writes its tables, from the runs they are given.

## 5 Tools

| Tool | Use |
|---|---|
| IHP SG13G2 kit under $PDK_ROOT | device models, xschem symbols, Magic device generators and rules |
| xschem | netlists of the four leaf cells |
| Magic | the blocks' layouts from `layout/core.tcl`, `shaper.tcl` and `discriminator.tcl`, the macro from `layout/channel.tcl`, and its LEF abstract |
| KLayout (the klayout module of $PYTHON_EXE) | the GDS mend of IHP resistors, and the layout picture |
| ngspice 45 | every simulation |
| signoff | the project's sign-off, which the project needs: corners, mismatch, rows, DRC, LVS, extraction, LEF and planted faults from the five configurations in `signoff/` |
| Python 3 with numpy, scipy, matplotlib, pytest | measurement code in `pukeko/`, the model in `model/`, their tests, plots and the records |
| GNU make | the build |

signoff is the sign-off tool that the project needs. Only a last line of `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed is on the pending list, which is the state of this version. The gates bench probes the labelled nets of the drawn core by their flat names (`xchannel.xcore.xconveyor_restore_gate`), because signoff did not map the schematic form (`xconveyor.restore_gate`) onto the extracted core below the channel's instance; no other channel bench probes a net inside the core.

## 6 Files

| Folder | Contents |
|---|---|
| cells/ | leaf schematics, SPICE cells above them, and `cells/wires/`, the estimated wire loads of each leaf (estimates, inserted by the Makefile into the leaf netlists; the drawn blocks are simulated without them) |
| layout/ | `core.tcl`, `shaper.tcl` and `discriminator.tcl`, the Magic scripts that draw the blocks, `channel.tcl`, which assembles the macro, and `fix_gds.py`, which adds the layers that Magic leaves out of IHP resistors |
| benches/ | channel benches (plain ngspice decks, `board.spice` for the board they share), `crossings.toml` with the crossing corners and the trip and hysteresis benches, `benches/blocks/` for the leaf benches, `benches/checks/` for the kT/C check of the noise integration |
| pukeko/ | measurement code: ENC integration, peaking time, undershoot, INL, logic edges, Tian loop gain, ringing count |
| model/ | the noise-and-error model, its block-run decks, fits and command bench, and its curves |
| tests/ | pytest cases of known answer; inputs in `tests/cases/`, planted faults in `tests/faults/` |
| signoff/ | the configurations, the locked limits and the pending list |
| doc/ | datasheet, design review, design failures, layout notes, the records of the crossings, the mismatch run, the lean netlist and step limits, the model curves and the error budget, plots |
| tools/ | `lean.py` (the lean netlist), `compare.py`, `crossings.py`, `mismatch.py`, `budget.py`, `drawn.py` (records), `straps.py` (the macro's straps against their estimates), `plots.py` and `characteristics.py` (datasheet), `layout_picture.py`, `enc_split.py` (the ENC split by block), `netlist_compare.py` (two netlists compared as sets) and `stamp.py` (the commit a record ran on) |

![20 fC pulse at the four corners](doc/plots/pulse.png)

![Linearity at the four corners](doc/plots/linearity.png)

The two plots above are drawn by `tools/plots.py` from the pulse and linearity runs of the CI run named in section 2 (lean drawn core). The linearity plot shows each height's deviation from the line fitted over 1 to 60 fC, in percent of the 60 fC height; the inl_80fc row fits its own line over 1 to 80 fC.
