# pukeko-front

pukeko-front is a charge-sensitive readout channel for one strip of a Micromegas-type gaseous detector, built as hard IP on IHP SG13G2 with sg13_hv devices at 3.3 V (3.0 to 3.6 V, -20 to 85 C). A charge amplifier integrates the strip charge on a 100 fF feedback capacitor. An attenuating current conveyor stands in for its 20 Mohm feedback resistor, and the conveyor's second output, scaled by M = Cz/Cf = 10, drives the pole-zero node, so the amplifier's 2 us decay is cancelled by a capacitor ratio and a mirror ratio alone. A Sallen-Key stage shapes the pulse to a peak about 115 ns after the charge, and a continuous-time discriminator with release-side hysteresis gives the hit output.

The whole channel is drawn at transistor level and simulated in ngspice. The core is not laid out yet, so every figure below comes from the schematic with estimated wire loads.

## 1 Block diagram

```
          Cf 100 fF
        +----||-----+
        |           |
 in ----+--[ CSA ]--+-- csa_out --+--[ Cz ]---+-- pz --[ Sallen-Key, gain 3.08 ]-- aout --[ discriminator ]-- dout
 20 pF  |              |          |        Cp | Rp         Rs1 Rs2 Cs1 Cs2 (rppd, cmim)      |
        |          [ conveyor ]   |           |            two-stage op-amp           vth, ihyst
        +--- out1 -----+ +-- out2 +-----------+
        +--- restore --+   (out2 = M x out1, restore and recovery copied M times too)
```

| Cell | View | Contents |
|---|---|---|
| csa | xschem leaf `cells/csa.sch` | folded-cascode OTA, 3.2 mm sg13_hv PMOS input in eight units, Cf, output follower, filtered bias |
| conveyor | xschem leaf `cells/conveyor.sch` | level shift and flipped follower onto 200 kohm, out1 (1/100), out2 (10/100), balancing sinks, restore path, recovery sink |
| opamp | xschem leaf `cells/opamp.sch` | two-stage Miller op-amp, PMOS input pair |
| discriminator | xschem leaf `cells/discriminator.sch` | PMOS-input comparator, switched hysteresis current, CMOS output |
| core | SPICE `cells/core.spice` | csa, conveyor and the pz network (Cz, Cp, Rp) |
| shaper | SPICE `cells/shaper.spice` | op-amp and the Sallen-Key network |
| channel | SPICE `cells/channel.spice` | core, shaper and discriminator |

Every current that the conveyor returns to `in` (out1, the restore path and the recovery sink) also reaches `pz`, M times larger. The pole-zero cancellation therefore holds through overloads, and a 1 pC charge gives one dout pulse and a normal 5 fC response 10 us later.

## 2 Results

The table gives each row of the specification and the project's own rows, with the worst value over the four corners (tt; ss_hot at 3.0 V and 85 C; ss_cold at 3.0 V and -20 C; ff_cold at 3.6 V and -20 C, each with its resistor and capacitor corner). Every figure is from the schematic with estimated wire loads, made by the whole `signoff run signoff/channel.toml` that `.ci/run` ran in a fresh clone on 2026-12-22 (683 s on 8 cores, last line `SIGNOFF OPEN` with only the model row open). The threshold offset comes from 30 fixed-seed mismatch samples at tt.

| Row | Limit | Worst | At | Range over corners |
|---|---|---|---|---|
| enc (noise bench, .noise estimate) | at most 900 e- | 710 e- | ss_hot | 583 to 710 |
| inl, 1 to 60 fC | at most 1 % | 0.39 % | ff_cold | 0.23 to 0.39 |
| peaking_time | 70 to 140 ns | 137.3 ns | ss_hot | 95.3 to 137.3 |
| undershoot, 20 fC | at most 2 % | 0.002 % | ff_cold | 0 to 0.002 |
| baseline_shift, 16 fC at 100 kHz | at most 3 % | 0.020 % | ss_hot | 0.002 to 0.020 |
| threshold_offset | sigma at most 0.35 fC | 0.321 fC | tt, 30 samples | |
| power | at most 13 mW | 10.34 mW | tt | |
| function_typical, function | 0 errors | 0 | every corner | |
| csa_stability | at least 45 deg | 87.5 deg | ss_cold | 87.5 to 95.6 |
| shaper_stability | at least 45 deg | 73.5 deg | ff_cold | 73.5 to 79.3 |
| startup | at most 100 us | 56.8 us | ss_hot | 47.6 to 56.8 |
| model_agreement | at most 3 % | not built | | pending |
| overload_recovery (own) | at most 10 % | 4.6 % | ss_hot | 0.01 to 4.6 |
| function_hysteresis_max (own) | 0 errors | 0 | every corner | |
| function_threshold_min (own) | 0 errors | 0 | every corner | |
| enc_stretch (stretch) | at most 650 e- | 710 e-, missed | ss_hot | |
| inl_80fc (stretch) | at most 1 % | 33.9 %, missed | ff_cold | 0.24 to 0.33 elsewhere |

The charge gain at aout is 9.65 to 10.89 mV/fC over the corners (10.29 at tt), below the plan's 11.7 mV/fC, because the charge amplifier's open-loop gain is about 81 dB rather than 85 dB and the rppd body capacitance loads the network. At ff_cold the restore path trips about 0.83 V above the csa_out baseline, so an 80 fC charge (0.89 V there) starts it and the 80 fC peak clips; this is the stretch row's miss. Every unmet figure and every part not built yet is listed in `signoff/pending`.

The ENC at tt splits as follows (noise bench at tt in a `signoff sim` run with the same netlists, 666 e- in all as in the sign-off run, schematic, from each device's own output spectrum), beside the plan's budget.

| Source | Simulated (e- rms) | Budget (e- rms) |
|---|---|---|
| input device, eight units | 396 | 380 white, 120 1/f |
| Sallen-Key and gain resistors | 286 | 80, with the op-amp |
| op-amp | 267 | (in the line above) |
| cascode gate feed of the CSA | 233 | not budgeted |
| folding sink and its 250 ohm degeneration | 177 | 190, with the cascode load |
| CSA bias chain and follower | 124 | 100 |
| cascode and cascode load | 109 | (in the sink's line) |
| conveyor | 94 | 120 |
| Rp of the pz network | 88 | (in the resistors' line) |
| board source resistors (bench) | 68 | |
| discriminator | 14 | |
| total | 666 | 475 |

The shaper's resistors and op-amp, and the feed of the cascode gate, exceed the plan's budget. The limit of 900 e- still holds at every corner; the 650 e- stretch row does not.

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
| ihyst | bias | 0 to 5 uA | release-side hysteresis, 3.6 to 4.9 mV per uA at aout over the corners (block bench `discriminator_trip.sp`, schematic); at 0 uA a slow ramp chatters in that bench |
| vref | reference | 0.8 V | DC level of pz and aout; carries the shaper's feedback current, so it must be low impedance (bench: 100 ohm with 100 pF) |
| vth | reference | vref + 31 mV for 3 fC | threshold; at least vref + 5 mV per uA of ihyst + 12 mV, so that dout always releases |
| aout | analog output | vref + 10.3 mV/fC | shaper output and test point; benches load it with 0.5 pF |
| dout | digital output | 0 or vddd | high from aout rising through vth until aout falls below vth minus the hysteresis; drives 1 pF |

The rising trip point is vth for every ihyst setting, so the threshold in charge does not depend on the hysteresis. The least threshold keeps the release level above the baseline with three sigma of threshold offset (the offset bench's sigma is 3.3 mV at aout) and 1 nA of detector leakage (about 1.7 mV).

## 4 Use

On a fresh machine of this kind, from the project's root:

```
make setup && export PATH=$PWD/build/venv/bin:$PATH && make pulse
make check
```

The first line installs the Python packages in `build/venv`, netlists the xschem cells and runs the channel's main bench (`signoff sim signoff/channel.toml pulse --corner tt`). The second is the test command that CI runs: it netlists the cells, runs the pytest cases of the measurement code, runs `signoff run` on each configuration in `signoff/`, and prints `signoff/pending`. `.ci/run` installs the packages it needs and calls `make check`.

## 5 Tools

| Tool | Use |
|---|---|
| IHP SG13G2 kit under $PDK_ROOT | device models, xschem symbols |
| xschem | netlists of the four leaf cells |
| ngspice 45 | every simulation |
| signoff | the project's sign-off: corners, mismatch, rows and planted faults from `signoff/channel.toml` |
| Python 3 with numpy, matplotlib, pytest | measurement code in `pukeko/`, its tests, plots |
| GNU make | the build |

signoff is the sign-off tool that the project needs. Only a last line of `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed is on the pending list, which is the state of this version.

## 6 Files

| Folder | Contents |
|---|---|
| cells/ | leaf schematics, SPICE cells above them, and `cells/wires/`, the estimated wire loads of each leaf (estimates, inserted by the Makefile) |
| benches/ | channel benches (plain ngspice decks, `board.spice` for the board they share), `benches/blocks/` for the leaf benches, `benches/checks/` for the kT/C check of the noise integration |
| pukeko/ | measurement code: ENC integration, peaking time, undershoot, INL, logic edges, Tian loop gain |
| tests/ | pytest cases of known answer; inputs in `tests/cases/`, planted faults in `tests/faults/` |
| signoff/ | the configuration, the locked limits and the pending list |
| doc/ | design review, design failures, plots |
| tools/ | `plots.py`, which writes `doc/plots/*.png` from bench data |

![20 fC pulse at the four corners](doc/plots/pulse.png)

![Linearity at the four corners](doc/plots/linearity.png)

The plots are drawn by `tools/plots.py` from `signoff sim` runs of the pulse and linearity benches with the netlists of section 2, on the schematic; their peaks agree with the sign-off run.
