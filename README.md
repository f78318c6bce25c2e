# bosrailmeter

bosrailmeter is a rail-telemetry macro for an AI accelerator in IHP SG13G2. A second-order continuous-time delta-sigma modulator, clocked at 8 MHz, digitizes the core rail (0.6 to 1.3 V) into a one-bit stream whose density is nominally D = Vrail - 0.45 V. It runs from a 1.2 V analog supply (1.08 to 1.32 V) on sg13_lv devices over 0 to 110 C, with a 0.6 V reference and a 10 uA bias current from outside. Gain and offset trim pins bring the error within 4 mV after a two-point production trim. A sinc3 decimator by 128 will give a 16-bit code at 62.5 kS/s.

## 1 Block diagram

The rail drives a resistor into the virtual ground of the first active-RC integrator, and a one-bit NRZ resistor DAC, switched between vref and ground, feeds the decision back. Both integrators hold a 0.3 V virtual ground (vcm) tapped from vref, so the density follows vref and not the supply. The comparator decides on the rising clock edge, a flip-flop retimes the decision on the falling edge, and a capacitor Cd from a second DAC output into the second integrator compensates that half-cycle loop delay.

```
            +----------------+  out1  +----------------+  out2  +-------------+
  rail ---->|  integrator1   |------->|  integrator2   |------->| comparator  |----> bitstream
  trim ---->| Rin Roff Rdac1 |        | R2 R2g C2 Cff  |        | StrongARM   |
            | C1 Rbal OTA1   |        | Cd OTA2        |  clk ->| SR, FF      |
            +----------------+        +----------------+        +-------------+
                    ^ dac1                    ^ dac2                    | bit
                    |                         |                         |
                    +-------------------------+------ feedback_dac <----+
                                                      (from vref)
            +----------------+
  ibias --->|      bias      |----> bias currents to both integrators, vcm = vref / 2
  vref  --->|                |
            +----------------+
```

The leaves are xschem schematics in `xschem/`, and `spice/railmeter.spice` joins them.

| Leaf | Contents |
|---|---|
| bias | 10 uA input mirror with cascoded sinks for both integrators, vcm divider (two 50 kOhm rppd strings) with 5 pF of cap_cmim |
| integrator1 | rail input network in rppd, 6-bit gain and offset trim chains with NMOS switches, Rdac1, Rbal, C1 and the folded-cascode OTA1 |
| integrator2 | R2, R2g, C2, Cff, Cd and the two-stage Miller OTA2 |
| comparator | clock buffer, StrongARM latch, SR latch, falling-edge master-slave flip-flop, bit and bitstream drivers |
| feedback_dac | predrivers from vdda and output inverters supplied from vref |

No block is self-biased. All bias comes from the ibias pin, so no start-up row applies. A block that is self-biased will bring its own start-up bench.

## 2 Pins

The macro's pins follow. Digital pins swing vssa to vdda.

| Pin | Direction | Range | Function |
|---|---|---|---|
| vdda, vssa | supply | 1.08 to 1.32 V | analog supply and ground |
| rail | analog in | 0.6 to 1.3 V | sensed rail, touches only rppd resistors |
| vref | analog in | 0.6 V, source of 10 Ohm or less | DAC level, vcm tap, comparator threshold, Rbal |
| ibias | current in | 10 uA | bias current, sunk into an NMOS diode |
| clk | digital in | 8 MHz, 50 % duty | modulator clock |
| trim_gain[5:0], trim_offset[5:0] | digital in | static | trim codes, mid code 100000 before trim |
| bitstream | digital out | 8 MHz | 1 when out2 was above vref, changes on the falling clk edge |

## 3 Results

Every figure below comes from the schematics (the xschem netlists, with junction areas and estimated wire loads), simulated in ngspice by `signoff sim signoff/railmeter.toml BENCH --corner CORNER` on the same decks and corners that `signoff run` uses in CI. The bench of each row is named in its first column. The trim rows are the worst of 30 fixed-seed mismatch samples at typical. Corners are typical (tt, 1.2 V, 27 C), slow_hot (ss, 1.08 V, 110 C), slow_cold (ss, 1.08 V, 0 C) and fast_cold (ff, 1.32 V, 0 C).

| Row (bench) | Limit | typical | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|---|
| Density error at 0.7 / 1.0 / 1.25 V (conversion) | 0.01 typical, 0.015 corners | +0.0026 / -0.0005 / -0.0005 | -0.0026 / -0.0005 / -0.0005 | -0.0026 / -0.0005 / -0.0005 | +0.0078 / +0.0073 / +0.0073 |
| Analog supply current at 1.0 V (conversion) | 1.0 mA at typical | 0.231 mA | 0.230 mA | 0.226 mA | 0.235 mA |
| out1 lowest and highest at 0.7 and 1.25 V (conversion) | 0.37 to 0.63 V | 0.426 to 0.570 V | 0.454 to 0.553 V | 0.455 to 0.545 V | 0.380 to 0.612 V |
| out2 lowest and highest at 0.7 and 1.25 V (conversion) | 0.38 to 0.82 V | 0.507 to 0.701 V | 0.528 to 0.667 V | 0.530 to 0.674 V | 0.419 to 0.855 V, missed |
| OTA1 phase margin, crossover (stability_integrator1) | 55 degrees | 68.2, 7.5 MHz | 69.6, 6.2 MHz | 67.4, 7.9 MHz | 67.9, 8.0 MHz |
| OTA2 phase margin, crossover (stability_integrator2) | 55 degrees | 67.3, 27 MHz | 68.3, 21 MHz | 70.3, 27 MHz | 65.1, 32 MHz |
| Direct-path step missing at the decision (settling_integrator2) | 5 % | 2.0 % | 1.6 % | 1.2 % | 3.0 % |
| Rail current at 1.3 V, gain code 000000 (rail_load) | 10 uA, stretch | 8.68 uA | 7.78 uA | 7.93 uA | 9.67 uA |
| Largest gain / offset chain step (trim_steps) | 1.5 LSB | 1.007 / 1.006 | 1.004 / 1.002 | 1.004 / 1.001 | 1.030 / 1.028 |
| OTA1 input error at mean out1 (trim_steps) | +-1 mV | 0.33 mV | 0.30 mV | 0.19 mV | 0.39 mV |

The trim rows at typical, over 30 samples, gave the figures below (bench trim_range).

| Row | Limit | Worst of 30 samples | Range |
|---|---|---|---|
| Gain error before trim | +-4 % | 0.43 % | -0.12 to 0.43 % |
| Offset error at 0.975 V before trim | +-15 mV | -4.46 mV | -4.46 to 3.75 mV |
| Gain reach, each direction | 4 % at least | 4.69 % | 4.69 to 4.75 % |
| Offset reach after the best gain code | 15 mV at least | 39.3 mV | 39.3 to 42.7 mV |

The whole CI (`.ci/run` on a clean clone, which runs the measurements' tests and `signoff run` on the configuration) took 12 minutes on 8 cores (73 to 75 CPU minutes in two runs), and its `signoff run` gave the same worst figure for every row as the table above.

The rows of the real-number model (accuracy after trim, SNDR, anti-aliasing, agreement) and of the decimator are not built yet and stand in `signoff/pending`, with the drawn integrator1 and the planted faults still to come. out2's highest value at fast_cold and 1.25 V is the one transistor row missed so far. It stands in `signoff/pending` with its attempts.

## 4 Changes to the planned values

The first-cut values of the plan were kept except for the changes below, each with the run that showed the need.

| Item | Planned | Now | Reason |
|---|---|---|---|
| C1 | 8.6 pF, tau1 = 5 Ts | 13.8 pF, tau1 = 8 Ts | out1 and out2 left their ranges at fast_cold with a DC rail (conversion bench) |
| Cd | 0.275 pF | 0.172 pF | keeps a0 in ratio to a1 and a2 after the change of C1 |
| Rbal | none | 50 kOhm rppd from vref to out1 | supplies the 2 uA that R2 draws from out1, so OTA1 carries no DC load |
| comparator bias | a bias current from the bias leaf | none | the StrongARM latch and its logic draw no static current |
| vref load | 11 uA | 11 to 12.3 uA | Rbal adds 2 uA to the divider's 5.4 to 6.7 uA and the DAC's 3.6 uA (block simulations of the bias leaf and the DAC at the four corners) |
| OTA2 current | 150 uA budget | 90 uA | enough for 64 to 69 degrees and settling within 3 % |

## 5 Use

The project needs the tools of the machine image: ngspice 45 with the IHP OSDI models, xschem, the IHP SG13G2 kit under `PDK_ROOT` (default `/opt/pdk`), Python 3 with pip, and the sign-off command `signoff`. `signoff` is the project's sign-off: only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`.

Two commands do the whole set-up on a fresh machine. The first runs the main job, the conversion of the whole circuit at the typical corner, and prints the density at each rail level. The second builds everything from source and passes the tests: the measurements' own tests and `signoff run` on every configuration in `signoff/`.

```
make conversion
make test
```

`make duty` runs the conversion at typical with 45 % and 55 % clock duty. It does not gate. Its run on the schematics gave density errors within -0.0026 to -0.0005 at 0.7, 1.0 and 1.25 V for both duties, out1 within 0.421 to 0.589 V and out2 within 0.484 to 0.703 V.

## 6 Layout of the project

| Path | Contents |
|---|---|
| `xschem/` | leaf schematics and symbols |
| `spice/railmeter.spice` | the level above the leaves |
| `benches/` | ngspice decks of every row |
| `measure/` | measurements on the benches' output, with tests in `tests/` |
| `signoff/` | configuration, the locked limits and the pending list |
| `doc/` | design review findings and design failures |
| `tests/cases/` | inputs written for the tests, `tests/faults/` planted faults |
