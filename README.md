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

The table gives each row of the specification and the project's own rows, with the worst value over the four corners (tt; ss_hot at 3.0 V and 85 C; ss_cold at 3.0 V and -20 C; ff_cold at 3.6 V and -20 C, each with its resistor and capacitor corner). Every figure comes from the transistors, with the core from the lean extraction of its drawn layout and the shaper and discriminator as schematics with estimated wire loads, except the model rows, which come from the Python model fitted to block runs at the same corner. The run is `signoff run signoff/channel.toml` within the `.ci/run` of a fresh clone of commit 342173e with an empty HOME on 2026-12-24 (last line `SIGNOFF PASS`). Mismatch rows use 30 fixed-seed samples at tt. signoff's row lines say "met on the schematic" for every row of this configuration of kind models, although its own line "Schematic of shaper, discriminator" shows that the core was simulated from its extraction (listed in `signoff/pending` as a tool item). The datasheet (`doc/datasheet.rst`) gives every row with its least, typical and greatest value.

| Row | Limit | Worst | At | Range over corners |
|---|---|---|---|---|
| enc (.noise estimate) | at most 900 e- | 557.5 e- | ss_hot | 452.2 to 557.5 |
| inl, 1 to 60 fC | at most 1 % | 0.354 % | ff_cold | 0.180 to 0.354 |
| peaking_time | 70 to 140 ns | 120.2 ns (83.7 ns) | ss_hot (ff_cold) | 83.7 to 120.2 |
| undershoot, 20 fC | at most 2 % | 0.025 % | ss_cold | 0.011 to 0.025 |
| baseline_shift, 16 fC at 100 kHz | at most 3 % | 0.009 % | ff_cold | 0.006 to 0.009 |
| threshold_offset | sigma at most 0.35 fC | 0.179 fC | tt, 30 samples | |
| power | at most 13 mW | 10.41 mW | tt | |
| function_typical, function | 0 errors | 0 | every corner | |
| csa_stability | at least 45 deg | 79.3 deg | ss_cold | 79.3 to 84.3 |
| shaper_stability | at least 45 deg | 73.3 deg | ff_cold | 73.3 to 86.3 |
| startup | at most 100 us | 76.6 us | ff_cold | 74.4 to 76.6 |
| model_agreement | at most 3 % | 1.21 % | ff_cold | 0.09 to 1.21 |
| model_enc (own), the model's ENC against the .noise estimate | at most 10 % | 3.66 % | ss_hot | 2.25 to 3.66 |
| model_peaking_time (own) | 70 to 140 ns | 118.6 ns (81.3 ns) | ss_hot (ff_cold) | 81.3 to 118.6 |
| overload_recovery (own) | at most 10 % | 0.241 % | ss_hot | 0.094 to 0.241 |
| function_hysteresis_max, function_threshold_min (own) | 0 errors | 0 | every corner | |
| function_near_threshold (own) | exactly 1 dout pulse | 1 | every corner | |
| undershoot_mismatch (own) | at most 2 % in every sample | 0.095 % | tt, 30 samples | |
| startup_ringing (own) | at most 1 swing | 1 | every corner | |
| enc_stretch (stretch) | at most 650 e- | 557.5 e-, met | ss_hot | 452.2 to 557.5 |
| inl_80fc (stretch) | at most 1 % | 0.456 %, met | ff_cold | 0.232 to 0.456 |

The INL at each corner, from 1 to 60 fC and from 1 to 80 fC, is 0.263 and 0.341 % at tt, 0.248 and 0.270 % at ss_hot, 0.180 and 0.232 % at ss_cold, and 0.354 and 0.456 % at ff_cold (same run). Before the conveyor's level shift s1, its comparator output do and the recovery gate were drawn as quiet nets, the drawn core gave 0.50 to 0.73 % and 0.63 to 0.75 % (`make extracted`, sources of commit c22f1b8; failure note 27 of the core layout). The charge gain at aout is 10.94 mV/fC at tt, 10.32 to 11.48 over the corners (pulse bench, same run).

signoff/core.toml holds the drawn core's DRC, its LVS against the core's schematic, the ENC row and the switch gates, in the same `.ci/run` (last line `SIGNOFF PASS`): DRC clean, LVS matched, the planted layout fault refused where the lean netlist is made, ENC 452.2 to 557.5 e-, the restore gate at 1.000 of vdd and the recovery gate at 3.3 to 3.5 mV at every corner. Its area is 247.2 by 669.6 um.

The startup bench prints the moment from which dout stays low (its last power-up edge) and the moment from which the channel is settled, counted from the start of the supply ramp (same run):

| Corner | dout valid from | restore released | settled |
|---|---|---|---|
| tt | 59.2 us | 59.2 us | 75.3 us |
| ss_hot | 55.4 us | 55.3 us | 74.4 us |
| ss_cold | 56.0 us | 55.9 us | 74.4 us |
| ff_cold | 62.0 us | 62.0 us | 76.6 us |

That `.ci/run` took 932 s (15.5 minutes) of wall time and 6155 CPU-seconds (102.6 CPU-minutes, user plus sys, as `time` reported them) on this machine's 8 cores, with no other simulation running: building 9 s, tests 4 s wall (16 CPU-s), signoff/channel.toml 859 s wall and 5994 CPU-s, signoff/core.toml 42 s wall and 117 CPU-s (GNU time, children included), the rest apt and pip. On two cores the same CPU time takes about 51 minutes or more, inside CI's 120. The run of commit 922eebd, before the model bench, took 1799 s wall and 6616 CPU-s while about eight other simulations shared the cores.

`make compare` (`doc/extracted.rst`; its parts started on commits 479bfba to 5b41fef, which hold the same circuits and decks but for a 0 V source on the return of vss) compares the lean netlist with the finger-by-finger extraction at the four corners (peaking time within 0.03 ns, gain within 0.1 %, ENC within 0.1 %, every function row identical) and each deck that steps finely only around its charges with a copy limited to 1 ns over the whole run (every figure within its stated tolerance, for a fifth to a tenth of the CPU time). The pulse deck at tt took 6.5 CPU-seconds on the lean netlist against 36.4 on the finger-by-finger one and 3.7 on the schematic.

The ENC at tt splits as follows, from each device's own output spectrum in the noise bench of that run (`tools/enc_split.py` with the lean netlist, each line the root sum of squares of its devices), beside the plan's budget. `doc/error_budget.rst` gives the whole error budget.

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

The records outside CI are `doc/extracted.rst`, `doc/mismatch.rst` (`make mismatch`, 200 offset samples at tt on the lean drawn core, commit 479bfba: sigma 0.223 fC, against 0.202 fC on the core's schematic), `doc/model_curves.rst` (`make model-curves`), `doc/error_budget.rst` (`make budget`) and `doc/crossings.rst`. `make crossings` last ran on the drawn core of commit c7947a5, before the quiet nets of failure note 27, and on the core's schematic of commit 7094ed2; it was not run again on the present layout. There every run met its rows: peaking time 92.4 to 110.0 ns at the crossings and 124.0 ns at ss_hot with 2 pF on aout, both loops at least 64.9 deg, one pulse after 1 pC, every function row at all seven corners with 1 nA of leakage either way and at ihyst 5 uA, start-up in 68.5 to 75.9 us with one swing, and the restore trip 1.027 to 1.863 V above the csa_out baseline and 0.234 to 0.285 V under the ceiling.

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
| ihyst | bias | 1 to 5 uA | release-side hysteresis, 3.6 to 4.9 mV per uA at aout over the corners and crossings (hysteresis bench of `make crossings`, schematic); below 1 uA a slow ramp chatters at ff_cold |
| vref | reference | 0.8 V | DC level of pz and aout; carries the shaper's feedback current, so it must be low impedance (bench: 100 ohm with 100 pF) |
| vth | reference | vref + 30 mV, 2.7 fC at the typical gain | threshold; at least vref + 5 mV per uA of ihyst + 12 mV, so that dout always releases |
| aout | analog output | vref + 10.9 mV/fC at tt (lean drawn core) | behind the on-chip low-pass (2.01 kohm, 4.99 pF); at most 2 pF of load, which moves the pole from 15.9 to 11.3 MHz and adds about 5 ns of peaking time at ss_hot; benches load it with 0.5 pF |
| dout | digital output | 0 or vddd | high from aout rising through vth until aout falls below vth minus the hysteresis; drives 1 pF |

The rising trip point is vth for every ihyst setting, so the threshold in charge does not depend on the hysteresis. The least threshold keeps the release level above the baseline with three sigma of threshold offset and 1 nA of detector leakage. No hysteresis is built in, so at the least ihyst the release lies 3.6 mV or more under vth.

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
