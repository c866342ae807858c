# pukeko-front

pukeko-front is a charge-sensitive readout channel for one strip of a Micromegas-type gaseous detector, built as hard IP on IHP SG13G2 with sg13_hv devices at 3.3 V (3.0 to 3.6 V, -20 to 85 C). A charge amplifier integrates the strip charge on a 100 fF feedback capacitor. An attenuating current conveyor stands in for its 20 Mohm feedback resistor, and the conveyor's second output, scaled by M = Cz/Cf = 10, drives the pole-zero node, so the amplifier's 2 us decay is cancelled by a capacitor ratio and a mirror ratio alone. A Sallen-Key stage shapes the pulse to a peak about 100 ns after the charge, a 15.9 MHz low-pass behind it removes the shaper's noise above the signal band, and a continuous-time discriminator with release-side hysteresis gives the hit output.

The core (charge amplifier, conveyor and pole-zero network) is drawn in Magic and extracted with its wiring capacitance. Its own configuration judges the ENC, the pulse, the channel's function and its switch gates on that extraction in CI; the channel's configuration runs its rows in CI on the core's schematic with estimated wire loads, and `make extracted` runs them once on the extraction, outside CI. The shaper and the discriminator are schematics with estimated wire loads.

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
| discriminator | xschem leaf `cells/discriminator.sch` | PMOS-input comparator, switched hysteresis current, CMOS output |
| core | SPICE `cells/core.spice`, layout `layout/core.tcl` | csa, conveyor and the pz network (Cz, Cp, Rp); pins in, fb, csa_out, pz, vref, vdd, vss, ib_csa, ib_conv |
| shaper | SPICE `cells/shaper.spice` | op-amp, Sallen-Key network and the aout low-pass |
| channel | SPICE `cells/channel.spice` | core (fb and csa_out joined), shaper and discriminator |

Every current that the conveyor returns to `in` (out1, the restore path and the recovery sink) also reaches `pz`, M times larger. The pole-zero cancellation therefore holds through overloads, and a 1 pC charge gives one dout pulse and a normal 5 fC response 10 us later. The core's layout is described in `doc/layout.rst`.

![Core layout](doc/plots/core_layout.png)

## 2 Results

The table gives each row of the specification and the project's own rows, with the worst value over the four corners (tt; ss_hot at 3.0 V and 85 C; ss_cold at 3.0 V and -20 C; ff_cold at 3.6 V and -20 C, each with its resistor and capacitor corner). The channel's rows are judged on the core's schematic with estimated wire loads, by `signoff run signoff/channel.toml` in the `.ci/run` of a fresh clone of commit 508ff1e with an empty HOME on 2026-12-23 (last line `SIGNOFF OPEN`, only the model row open; spec 567 s; the whole `.ci/run` took 1283 s); mismatch rows use 30 fixed-seed samples at tt. The drawn core's own rows follow in the second table, and the channel's rows on the extracted core in the third.

| Row | Limit | Worst | At | Range over corners | Netlist |
|---|---|---|---|---|---|
| enc (.noise estimate) | at most 900 e- | 616.0 e- | ss_hot | 499.1 to 616.0 | schematic |
| inl, 1 to 60 fC | at most 1 % | 0.395 % | ff_cold | 0.242 to 0.395 | schematic |
| peaking_time | 70 to 140 ns | 121.2 ns (84.5 ns) | ss_hot (ff_cold) | 84.5 to 121.2 | schematic |
| undershoot, 20 fC | at most 2 % | 0.0006 % | ff_cold | 0 to 0.0006 | schematic |
| baseline_shift, 16 fC at 100 kHz | at most 3 % | 0.020 % | ss_hot | 0.004 to 0.020 | schematic |
| threshold_offset | sigma at most 0.35 fC | 0.209 fC | tt, 30 samples | | schematic |
| power | at most 13 mW | 10.44 mW | tt | | schematic |
| function_typical, function | 0 errors | 0 | every corner | | schematic |
| csa_stability | at least 45 deg | 84.7 deg | ss_cold | 84.7 to 90.3 | schematic |
| shaper_stability | at least 45 deg | 73.7 deg | ff_cold | 73.7 to 86.4 | schematic |
| startup | at most 100 us | 72.0 us | ff_cold | 62.7 to 72.0 | schematic |
| model_agreement | at most 3 % | not built | | pending | |
| overload_recovery (own) | at most 10 % | 0.124 % | ff_cold | 0.020 to 0.124 | schematic |
| function_hysteresis_max, function_threshold_min (own) | 0 errors | 0 | every corner | | schematic |
| function_near_threshold (own) | exactly 1 dout pulse | 1 | every corner | | schematic |
| undershoot_mismatch (own) | at most 2 % in every sample | 0.0006 % | tt, 30 samples | | schematic |
| startup_ringing (own) | at most 1 swing | 1 | every corner | | schematic |
| enc_stretch (stretch) | at most 650 e- | 616.0 e-, met | ss_hot | 499.1 to 616.0 | schematic |
| inl_80fc (stretch) | at most 1 % | 0.452 %, met | ff_cold | 0.276 to 0.452 | schematic |

The charge gain at aout is 11.30 mV/fC at tt on the schematic. 

The drawn core's rows are judged on its extraction (capacitance only) by `signoff run signoff/core.toml` in the same `.ci/run`, with the shaper and discriminator as schematics: DRC clean, LVS matched, the planted layout fault caught, and every row below met (last line `SIGNOFF PASS`; spec 643 s). Its area is 240.9 by 662.1 um.

| Row (signoff/core.toml) | Limit | Worst | At | Range over corners | Netlist |
|---|---|---|---|---|---|
| enc (.noise estimate) | at most 900 e- | 563.2 e- | ss_hot | 458.0 to 563.2 | extracted core |
| peaking_time (own) | 70 to 140 ns | 119.3 ns (82.7 ns) | ss_hot (ff_cold) | 82.7 to 119.3 | extracted core |
| undershoot (own) | at most 2 % | 0 % | every corner | | extracted core |
| function (own) | 0 errors | 0 (one pulse after 1 pC) | every corner | | extracted core |
| function_near_threshold (own) | exactly 1 dout pulse | 1, its peak 3.01 to 3.34 mV past vth | every corner | | extracted core |
| restore_off (own) | gate at least 0.97 of vdd | 1.000 | every corner | | extracted core |
| recovery_off (own) | gate at most 100 mV | 3.5 mV | ss_hot | 3.3 to 3.5 | extracted core |

The 5 fC charge 10 us after 1 pC peaks within 0.09 to 0.14 % of the earlier 5 fC peak on the extracted core (function bench of the same run).

The charge gain at aout on the extracted core is 10.04 to 11.16 mV/fC (10.62 at tt; noise bench of `make extracted`, sources of commit c22f1b8; the same on those of commit 5b63549), 6 % under the schematic's at tt. The Cz plates and their wiring add about 0.24 pF at pz; Cp is 0.47 pF so that pz carries 0.71 pF on either netlist, where the drawn core of commit c7d9fb9 with Cp at 0.70 pF gave 9.28 to 10.37 mV/fC (failure note 22 of the core layout).

`make extracted` ran every bench of the channel's configuration but the offset bench once at the four corners, and the pulse bench over the 30 fixed-seed samples of undershoot_mismatch at tt, with the extracted core in place of its schematic, outside CI, on the sources of commit c22f1b8 (circuits as in commit c7947a5; `doc/extracted.rst`). Every row it judged was met:

| Row (signoff/channel.toml, `make extracted`) | Limit | Worst | At | Range over corners | Netlist |
|---|---|---|---|---|---|
| enc | at most 900 e- | 563.2 e- | ss_hot | 458.0 to 563.2 | extracted core |
| inl, 1 to 60 fC | at most 1 % | 0.731 % | ff_cold | 0.502 to 0.731 | extracted core |
| peaking_time | 70 to 140 ns | 119.3 ns (82.7 ns) | ss_hot (ff_cold) | 82.7 to 119.3 | extracted core |
| undershoot | at most 2 % | 0 % | every corner | | extracted core |
| baseline_shift | at most 3 % | 0.042 % | ss_hot | 0.017 to 0.042 | extracted core |
| power | at most 13 mW | 10.41 mW | tt | | extracted core |
| function_typical, function | 0 errors | 0 | every corner | | extracted core |
| csa_stability | at least 45 deg | 77.9 deg | ss_cold | 77.9 to 82.8 | extracted core |
| shaper_stability | at least 45 deg | 73.4 deg | ff_cold | 73.4 to 86.3 | extracted core |
| startup | at most 100 us | 74.6 us | ff_cold | 73.1 to 74.6 | extracted core |
| overload_recovery (own) | at most 10 % | 0.119 % | ss_hot | 0.057 to 0.119 | extracted core |
| function_hysteresis_max, function_threshold_min (own) | 0 errors | 0 | every corner | | extracted core |
| function_near_threshold (own) | exactly 1 dout pulse | 1 | every corner | | extracted core |
| startup_ringing (own) | at most 1 swing | 1 | every corner | | extracted core |
| undershoot_mismatch (own) | at most 2 % in every sample | 0.0051 % | tt, 30 samples | | extracted core |
| enc_stretch (stretch) | at most 650 e- | 563.2 e-, met | ss_hot | 458.0 to 563.2 | extracted core |
| inl_80fc (stretch) | at most 1 % | 0.742 %, met | ff_cold | 0.619 to 0.742 | extracted core |

The run of commit c7d9fb9, before Cp and the recovery comparator's tail were resized, met every row too, with ENC 467.0 to 572.6 e- and INL up to 0.766 %. In the earlier `make extracted` run (commit 1bd0948), with the restore comparator's tail and gate load at 2/1 um, start-up gave 3 swings at tt, ss_cold and ff_cold on the extracted core: the restore stayed on past its trip, csa_out fell through its baseline and the recovery sink kicked it back (failure notes 15 and 18 of the core layout). The row threshold_offset was not run on the extracted core: one sample of the offset bench took 9.2 minutes there (`signoff/pending`, core-extracted). The run of commit 5b63549, before the sink gate's filter resistor went from 0.18 Mohm to 45 kohm, met the same rows with ENC 456.3 to 560.9 e- and start-up in 74.4 to 79.1 us.

Every unmet figure and every part not built yet is listed in `signoff/pending`.

The ENC at tt splits as follows, from each device's own output spectrum in the noise bench (core schematic, CI run of commit 508ff1e; `tools/enc_split.py` on that run's `noise_contributions.csv`, each line the root sum of squares of its devices), beside the plan's budget. The op-amp and the shaper's resistors still exceed their budget line.

| Source | Simulated (e- rms) | Budget (e- rms) |
|---|---|---|
| input device, eight units | 427 | 380 white, 120 1/f |
| Sallen-Key and gain resistors | 202 | 80, with the op-amp |
| op-amp | 191 | (in the line above) |
| folding sink and its degeneration | 177 | 190, with the cascode load |
| cascode, cascode load and fold clamp | 109 | (in the sink's line) |
| conveyor | 85 | 120 |
| Rp of the pz network | 77 | (in the resistors' line) |
| cascode gate feed of the CSA | 76 | not budgeted |
| board source resistors (bench) | 74 | |
| sink gate bias and its filter (Mb1, Rb1, Rf1) | 73 | 100, with the line below |
| other CSA bias and the follower | 64 | (in the line above) |
| aout low-pass | 13 | |
| discriminator | 3 | |
| not grouped | 1 | |
| total (root sum of squares; the bench's enc_e is 580.7) | 581 | 475 |

The other runs outside CI are recorded in `doc/crossings.rst` and `doc/mismatch.rst`. `make crossings NETLIST=schematic` ran the crossings of the specification's ranges that no corner covers, the function bench at the least and largest ihyst and with 1 nA of leakage either way at all seven corners, the hysteresis and restore-trip benches, and the pulse with the largest aout load (2 pF), all on the core's schematic (sources of commit 7094ed2): every run met its rows. `make crossings` ran the same on the extracted core (sources of commit c7947a5, 2026-12-23). There, peaking time at the crossings is 92.4 to 110.0 ns, 124.0 ns at ss_hot with 2 pF on aout, both loops keep at least 64.9 deg, the 1 pC overload gives one pulse and the 5 fC after it peaks within 1.02 % everywhere (at ss_bcs_hot with 1 nA into in), every function row is met at all seven corners, at ihyst 5 uA and the least threshold there, and with 1 nA of leakage either way, start-up settles in 68.5 to 75.9 us with one swing at each crossing, and the restore trip lies 1.027 to 1.863 V above the csa_out baseline and 0.262 V under the ceiling at ss_cold (0.234 to 0.285 V at all seven). Every run met its rows. The run of commit 5b63549 missed one row that the present core meets: start-up at ff_wcs_cold settled aout to 1 mV at 90.0 us, where the startup bench wants 10 us of quiet before its 100 us probe, so the row read 250 us; the sink gate's filter resistor is now 45 kohm (failure notes 24 and 26 of the core layout). The run of commit c7d9fb9 missed three cases that the resized core meets: start-up at ss_bcs_hot with 2 swings, the 4 fC pulse at ihyst 5 uA at four corners, and the restore trip 0.162 V under the ceiling at ss_cold (failure notes 17 and 19 to 23). `make mismatch` ran the offset bench over 200 fixed-seed samples at tt on the core's schematic (sources of commit 21e5831): threshold offset sigma 0.202 fC, least -0.502 fC and largest 0.541 fC, against the limit of 0.35 fC and the target of 0.28 fC.

## 3 Pins

Each supply pin is fed through 1 ohm in the benches. Bias inputs sink a current from the bench into a diode-connected device.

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
| vth | reference | vref + 30 mV, 2.8 fC at the drawn core's typical gain | threshold; at least vref + 5 mV per uA of ihyst + 12 mV, so that dout always releases |
| aout | analog output | vref + 11.3 mV/fC (schematic), 10.6 mV/fC (extracted core), at tt | behind the on-chip low-pass (2.01 kohm, 4.99 pF); at most 2 pF of load, which moves the pole from 15.9 to 11.3 MHz and adds about 5 ns of peaking time at ss_hot; benches load it with 0.5 pF |
| dout | digital output | 0 or vddd | high from aout rising through vth until aout falls below vth minus the hysteresis; drives 1 pF |

The rising trip point is vth for every ihyst setting, so the threshold in charge does not depend on the hysteresis. The least threshold keeps the release level above the baseline with three sigma of threshold offset and 1 nA of detector leakage. No hysteresis is built in, so at the least ihyst the release lies 3.6 mV or more under vth.

## 4 Use

On a fresh machine of this kind, from the project's root:

```
make setup && export PATH=$PWD/build/venv/bin:$PATH && make pulse
make check
```

The first line installs the Python packages in `build/venv`, netlists the xschem cells, draws the core and runs the channel's main bench (`signoff sim signoff/channel.toml pulse --corner tt`). The second is the test command that CI runs: it netlists the cells, draws the core, runs the pytest cases of the measurement code, runs `signoff run` on each configuration in `signoff/`, and prints `signoff/pending`. `.ci/run` installs the packages it needs and calls `make check`.

Other targets: `make layout` draws the core into `build/layout/core.gds`, `make picture` redraws `doc/plots/core_layout.png`, `make crossings` (with `NETLIST=schematic` for the core's schematic) writes `doc/crossings.rst` (`python3 tools/crossings.py --netlist layout --resume` finishes a stopped run whose sources have not changed), `make mismatch` runs 200 offset samples at tt into `doc/mismatch.rst`, `make extracted` runs the channel's benches on the extracted core into `doc/extracted.rst`, and `make budget` runs the noise and linearity benches at the four corners, the model bench's block runs and 200 fixed seeds of each block offset deck into `doc/error_budget.rst`. The last four run outside CI; each record names the commit it ran on.

## 5 Tools

| Tool | Use |
|---|---|
| IHP SG13G2 kit under $PDK_ROOT | device models, xschem symbols, Magic device generators and rules |
| xschem | netlists of the four leaf cells |
| Magic | the core's layout, from `layout/core.tcl` |
| KLayout (the klayout module of $PYTHON_EXE) | the GDS mend of IHP resistors, and the layout picture |
| ngspice 45 | every simulation |
| signoff | the project's sign-off: corners, mismatch, rows, DRC, LVS, extraction and planted faults from `signoff/channel.toml` and `signoff/core.toml` |
| Python 3 with numpy, matplotlib, pytest | measurement code in `pukeko/`, its tests, plots, the crossings, mismatch and extracted-core records |
| GNU make | the build |

signoff is the sign-off tool that the project needs. Only a last line of `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed is on the pending list, which is the state of this version. The gates bench probes the labelled nets of the drawn core by their flat names (`xchannel.xcore.xconveyor_restore_gate`), because signoff did not map the schematic form (`xconveyor.restore_gate`) onto the extracted core below the channel's instance; no other channel bench probes a net inside the core.

## 6 Files

| Folder | Contents |
|---|---|
| cells/ | leaf schematics, SPICE cells above them, and `cells/wires/`, the estimated wire loads of each leaf (estimates, inserted by the Makefile into the netlists of the shaper and discriminator; the drawn core has none) |
| layout/ | `core.tcl`, the Magic script that draws the core, and `fix_gds.py`, which adds the layers that Magic leaves out of IHP resistors |
| benches/ | channel benches (plain ngspice decks, `board.spice` for the board they share), `crossings.toml` with the crossing corners and the trip and hysteresis benches, `benches/blocks/` for the leaf benches, `benches/checks/` for the kT/C check of the noise integration |
| pukeko/ | measurement code: ENC integration, peaking time, undershoot, INL, logic edges, Tian loop gain, ringing count |
| tests/ | pytest cases of known answer; inputs in `tests/cases/`, planted faults in `tests/faults/` |
| signoff/ | the configurations, the locked limits and the pending list |
| doc/ | design review, design failures, layout notes, the records of the crossings, of the mismatch run, of the channel on the extracted core and of the error budget, plots |
| tools/ | `plots.py` (datasheet curves), `layout_picture.py`, `crossings.py`, `mismatch.py`, `extracted.py`, `enc_split.py` (the ENC split by block) and `stamp.py` (the commit a record ran on) |

![20 fC pulse at the four corners](doc/plots/pulse.png)

![Linearity at the four corners](doc/plots/linearity.png)

The two plots above are drawn by `tools/plots.py build/extracted "extracted core"` from the pulse and linearity runs of `make extracted` (extracted core, sources of commit c22f1b8). The linearity plot shows each height's deviation from the line fitted over 1 to 60 fC, in percent of the 60 fC height; the inl_80fc row fits its own line over 1 to 80 fC.
