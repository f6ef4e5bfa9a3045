# Ciel-Tally

Ciel-Tally is a pixel-level digital integration channel for a SWIR InGaAs line-scan readout in IHP
SG13G2. The detector current discharges an integration node of about 20 fF from VRESET (0.85 V). Each
time the node falls to the trimmed threshold VTRIM, a PMOS-input comparator fires a one-shot of about
5 ns that resets the node and adds one count to an 18-bit frame counter, so each count stands for one
packet of 62500 e-. A successive-approximation search calibrates the packet at every enable. The bench
switches a 10 nA reference in while `en` is high and `ready` is low, the controller waits 12 us for
its pin to settle, and the search then times eight packets of the reference against the 20 MHz clock
and sets a 5-bit trim of the threshold between 0.275 and 0.425 V. The controller is synthesisable
SystemVerilog and runs inside ngspice through d_cosim and Verilator.

```
              +-------------------- front end ---------------------------+
 det  ------> | input stage --int--+-- cmim + reset switch <----+          |
 iref ------> | DI, DI_ref,        |                            | rst      |
              | cascodes, steering +--> comparator --cmp--> one-shot ----+-----> tick
              +--------------------------^-------------------------------+
 vreset, vref --> trim DAC --vtrim-------+      ^ trim, trim_b    ^ hold, run, cal and complements
 ibias ---------> bias --vb, vbc, vbn, vbp --> analog blocks      |
 clk, en, pd, stop -----------------------------> controller -----+--> count[17:0], ready, trim[4:0]
```

The DI and its cascode sit on `vb` and `vbc`, each from a master of its own with its source at AVSS,
so the DI keeps its drain voltage at a few UT independent of threshold. IBIAS is split into those
masters and the master of the switched comparator and one-shot bias by PMOS devices whose wells sit at
the `ibias` pin, so nothing on `vb` or `vbc` is ever switched and power-down draws no more from AVDD.
Each path's select and dump switches are minimum NMOS devices. The two paths join on one minimum NMOS
node device with its gate at AVDD, so the level where their drains stop following the node is the
same in calibration and in counting. The reset switch is the only PMOS on the node.

## Results

Every figure below comes from one `.ci/run` of this tree on a clean clone (its `signoff run
signoff/tally.toml`), on schematics with the kit's junctions and estimated wire loads and the
controller in the loop through d_cosim. The verdict was `SIGNOFF OPEN`: every binding row is met at
all three corners, and only the rows of the model and the controller's flow, which are not built yet,
fail. `.ci/run` took 1347 s on the 8 cores of this machine with nothing else running.

| row | limit | typ | slow_cold | fast_hot | bench | state |
|---|---|---|---|---|---|---|
| function_typ, function | 19 to 21 counts in 20 us | 20 | 19 | 20 | channel | met |
| one_count_per_reset | 0 | 0 | 0 | 0 | channel | met |
| packet_10n | 62500 e- within 1.5 % | 62419; seeds 62474 to 62712 | 62890; seeds 62497 to 63030 | 62278; seeds 62452 to 62788 | channel | met |
| trim_margin | codes 4 to 27 | 19; seeds 14 to 22 | 22; seeds 17 to 26 | 12; seeds 7 to 15 | channel | met |
| packet_match | at most 3 % | 1.13 % | 1.10 % | 1.55 % | lowcurrent | met |
| packet_match_low_supply, 1.08 V | at most 3 % | | | 1.43 % | lowcurrent | met |
| calibration_time | at most 60 us | 53.6 us; seeds 53.5 to 53.9 | 54.0 us; seeds 53.3 to 54.0 | 53.6 us; seeds 53.3 to 54.1 | channel | met |
| wake_time | at most 2 us | 1.15 us | 1.15 us | 1.15 us | wake | met |
| wake_first_packet | at most 1 % | 0.42 % | 0.074 % | 0.003 % | wake | met |
| wake_keeps_trim | 0 codes | 0 | 0 | 0 | wake | met |
| power | at most 10 uW at typ | 4.92 uW | | | channel | met |
| powerdown_current | at most 50 nA at fast_hot | | | 28.6 nA | pdcurrent | met |
| packet_noise, at 85 C | at most 150 e- rms | 80.7 | 85.1 | 76.0 | noise | met |
| packet_noise_low, stretch | at most 80 e- rms | 80.7 | 85.1 | 76.0 | noise | missed at typ and slow_cold |
| packet_10n_tight, stretch | within 1 % | as packet_10n | as packet_10n | as packet_10n | channel | met |
| logic_bench, logic_reset | 0 | 0, 0 | | | logic | met |
| model_period, flow rows | | | | | | not built |

The channel runs cover the nominal run and five fixed mismatch seeds at each corner.

The block rows of the project's own configuration, from their benches at each corner in the same run:

| block row | limit | typ | slow_cold | fast_hot |
|---|---|---|---|---|
| node leakage over the ramp at 0.5 nA, mean of 21 points | at most 1.25 pA | 0.104 pA | 0.074 pA | 0.812 pA |
| the same at AVDD 1.08 V (`node_leakage_low_supply`) | at most 1.25 pA | | | 0.113 pA |
| detector pin's drain sensitivity at 10 nA | at most 0.3 mV/V | 0.098 | 0.092 | 0.162 |
| smallest DI drain voltage, 0.5 and 10 nA | at least 4 UT | 6.65 | 7.14 | 4.79 |
| reference pin from its final level at the first trial | at most 0.05 mV | 0.0155 | 0.0143 | 0.0075 |
| comparator lag behind its trip point, 0.5 mV/ns at 0.35 V | at most 12 ns | 8.82 ns | 7.19 ns | 9.88 ns |
| comparator current | at most 4 uA | 3.48 uA | 3.33 uA | 3.57 uA |
| one-shot pulse | 3 to 6 ns | 4.35 ns | 5.31 ns | 4.29 ns |
| one-shot blanking | 110 to 250 ns | 171 ns | 133 ns | 208 ns |
| pulses for a glitch of a few mV at the crossing | 1 | 1 | 1 | 1 |
| bias current in power-down | at most 21 nA | 20.00 nA | 20.00 nA | 20.25 nA |
| trim step | 4.36 to 5.32 mV | 4.89 mV | 4.88 mV | 4.89 to 4.90 mV |
| tick rate at 1 and 10 uA | 4 to 10 MHz | 5.05 | 6.35 | 4.72 |
| last tick of 3 us at 1 and 10 uA | at least 2.7 us | 2.90 us | 2.97 us | 2.87 us |
| loop of comparator, one-shot and integrator reaches 30 us, reset pulses inside the blanking | 30 us, 0 | 30, 0 | 30, 0 | 30, 0 |

The noise figure is an estimate: kTC of the node from its capacitance at 85 C, added in quadrature to
the comparator's and ladder's noise from `.noise` at the crossing, referred to the input with the
low-frequency gain and integrated from 50 Hz to 10 GHz. At 85 C the node is 20.6, 22.2 and 19.0 fF
(typ, slow_cold, fast_hot), and the estimate is 80.7, 85.1 and 76.0 e- rms (`noise`), which meets
the 150 e- row and misses the 80 e- stretch row at typ and slow_cold.

The planted circuit fault `tests/faults/cascode_on_vb.patch` leaves the detector cascode's gate on
`vb`. On the patched copy of the same `.ci/run`, `input_leakage` gives 0.76 to 0.87 UT of DI drain
voltage and 4.1 to 4.4 mV/V of pin slope at the three corners, so the row `di_headroom` fails.

Everything that is not met or not built stands in `signoff/pending` with its reason, and
`doc/failures.rst` records each design failure met so far with its cause and fix.

## Layout

`layout/frontend.py` draws the four leaf blocks of the front end with klayout.db and the kit's
SG13_dev PCells, one cell each, into `build/gds/` (`make layout`). Each block is a row of NMOS with
its gates contacted below and a row of PMOS or flipped NMOS above it, with one channel of metal3
tracks between them and gate channels outside; NMOS stubs reach the channel on metal2 and the upper
row's on metal4, so they never meet. Every wire is placed explicitly in the block's function; the
script holds no router. The trim DAC and the bias stay schematics.

![the four drawn blocks](doc/frontend_layout.png)

The picture shows, left to right, the input stage, the integrator, the comparator and the one-shot.
`layout/picture.py` generates it from `build/gds/` (`make picture`).

| block | area | wiring | layout |
|---|---|---|---|
| input stage | 428.1 um2 | 17.5 fF | DI pair of 6 um in one orientation between dummies of their own length, node device between them; the cascodes face each other across the select switches on shared diffusions, so the block is mirror-symmetric about the joined diffusion |
| integrator | 154.7 um2 | 26.4 fF | cmim of 2.5 um with its top plate on the node and its bottom plate on `avss` under it; the node leaves on TopMetal1 to a via stack beside the plate; the reset switch's devices nearest the capacitor, the reset drive farthest |
| comparator | 435.3 um2 | 55.7 fF | input pair as halves of 0.5 um in a line A B B A with end dummies, in an n-well of its own on `tail`; each fast net as short local metal, the controls contacted outside the rows; the tail and starved-supply fingers in a stack |
| one-shot | 209.1 um2 | 46.1 fF | the delay sink and the blanking capacitor at one end, the pins of `cmp` and `rst` at the other, so that the level above keeps them away from the node |

Area is the cell's box and wiring the sum of the extracted coupling capacitances, from signoff's
`area_um2` and `wiring_fF` in the `.ci/run` of the results. Extraction gives the nets that matter:

| net | wiring | net | wiring |
|---|---|---|---|
| node, integrator | 3.09 fF | comparator `inp` | 1.34 fF |
| node, input stage | 1.06 fF | comparator `sharp`, `stage`, `fold` | 0.68, 1.65, 1.32 fF |
| `joined` | 2.63 fF | comparator `dp`, `first` | 2.46, 3.75 fF |
| `det_c`, `ref_c` | 2.52, 2.52 fF | one-shot `delay`, `armed` | 4.37, 4.51 fF |

Each drawn block has a configuration of kind `analog` in `signoff/` with one row on that block and
its neighbours in that row's bench listed as drawn cells, which brings the kit's DRC, LVS and Magic's
extraction:

| configuration | row | bench | DRC, LVS |
|---|---|---|---|
| `tally_input` | `detector_pin_step` | `input_pin_step` | clean, match |
| `tally_integrator` | `node_leakage` | `input_leakage` | clean, match |
| `tally_comparator` | `comparator_lag` | `comparator_delay` | clean, match |
| `tally_oneshot` | `oneshot_width` | `oneshot_pulse` | clean, match |

Magic extracts each finger of a device as a device of its own. `make extracted` writes Magic's
netlist of each block and `layout/parallel.py` joins the fingers of each device into one device of ng
fingers with their areas summed, which the configurations simulate through their `extracted` key;
this cut a 20 us channel run at typ from 63.7 to 50.7 s. The wires between the blocks are not drawn,
so `tally_frontend` keeps estimates for the node (1 fF), `cmp` (0.5 fF) and `tick` (1 fF).

The planted layout fault `tests/faults/joined_via_missing.patch` leaves out the via stack from the
joined track to the node device; LVS of `tally_input` fails on the patched copy.

## Crossings

The ranges of the specification also allow corners that CI does not run. `crossings/crossings.toml`
adds them to `signoff/tally.toml`, and each block's shortest bench ran once at each of them with
`signoff sim crossings/crossings.toml BENCH --corner NAME`, on the schematic. `input_leakage`,
`input_pin_step` and `loop_packets` ran on this tree. `bias_levels` ran with the comparator before its
last sizing step, and the blocks of the other benches are unchanged since their runs.

| block and bench | figure | fast_hot_low (ff, 1.08 V, 85 C) | slow_hot (ss, 1.08 V, 85 C) | fast_cold (ff, 1.32 V, -40 C) | fast_wcs (ff, wcs passives) | slow_bcs (ss, bcs passives) |
|---|---|---|---|---|---|---|
| input stage, `input_leakage` | mean node leakage, pA | -0.113 | -0.275 | -0.328 | -0.812 | -0.074 |
| input stage, `input_leakage` | pin drain sensitivity, mV/V | 0.162 | 0.125 | 0.082 | 0.162 | 0.092 |
| input stage, `input_leakage` | smallest DI drain voltage, UT | 4.79 | 6.42 | 6.99 | 4.79 | 7.14 |
| input stage, `input_pin_step` | reference pin from final at 12.3 us, mV | 0.0073 | 0.0077 | 0.0166 | 0.0073 | 0.0170 |
| bias, `bias_levels` | current in power-down, nA | 20.24 | 20.00 | 20.00 | 20.25 | 20.00 |
| trim DAC, `trimdac_steps` | steps, mV | 4.90 | 4.87 | 4.91 | 4.88 to 4.89 | 4.89 |
| comparator, `comparator_delay` | lag, ns / current, uA | 9.18 / 3.52 | 8.57 / 3.41 | 8.45 / 3.52 | 9.93 / 3.57 | 7.07 / 3.33 |
| one-shot, `oneshot_pulse` | pulse / blanking, ns | 4.02 / 163.0 | 5.03 / 151.4 | 3.79 / 184.5 | 4.43 / 246.6 | 5.06 / 112.75 |
| one-shot, `oneshot_glitch` | pulses for one crossing | 1 | 1 | 1 | 1 | 1 |
| loop, `loop_packets` | simulated time reached of 30 us | 30 | 30 | 30 | 30 | 30 |

Every row of the blocks holds at every crossing. The loop of comparator, one-shot and integrator
stopped in ngspice at the fast process and -40 C while its deck ran with trtol 7; with trtol 1, which
ngspice sets in every channel deck, it finishes at all five crossings (`doc/failures.rst`). The
blanking comes within 2.8 ns of its lower limit and 3.4 ns of its upper one at the passive crossings.

## Use

Two commands set up a fresh machine of this project's kind and run the channel:

| command | what it does |
|---|---|
| `make signoff` | installs the Python packages, builds the controller library from source and runs `signoff run signoff/tally.toml` |
| `make test` | installs the Python packages, builds the controller library, and runs the tests of the measurement code and the controller benches in Icarus |

The project needs the `signoff` command, which runs every bench of `signoff/tally.toml` at the
typical, slow and fast corners, with five fixed mismatch seeds where a row asks for them, and judges
each figure against the specification. Its last line is the verdict, and only `SIGNOFF PASS` is signed
off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending` with its reason.
While designing, `signoff sim signoff/tally.toml BENCH --corner typ --samples 0` runs one bench at one
corner.

`.ci/run` installs make, Icarus Verilog and Verilator from Debian's packages where the machine lacks
them, and `make setup` installs numpy 2.4.6 and pytest 8.4.2. ngspice 45 with its d_cosim code model
and the ihp-sg13g2 kit under `$PDK_ROOT` must come with the machine, and `.ci/run` fails with a
message that names the one that is missing.

## Benches

Each bench is a plain ngspice deck in `benches/`, listed in `signoff/tally.toml`. The channel decks
run the whole circuit with the controller and write waveforms that `measure/` turns into figures.
The loop and channel decks run with gear integration, reltol 1e-5, trtol 1 and a 5 ns maximum step,
`lowcurrent` with a 20 ns maximum step and `overload` with a 2 ns one (see `doc/failures.rst`). The
times are the spans of each run in the `.ci/run` of the results, from its deck's writing to its
log's last line, with eight runs sharing the 8 cores; each run is one thread, so a span bounds its
CPU time. No run took more than 8 minutes.

| bench | what it runs | simulated | runs | time per run |
|---|---|---|---|---|
| channel | enable, reference settling, calibration, a 20 us frame at 10 nA | 78 us | 18 | 286 to 394 s |
| lowcurrent | calibration, packets at 0.5 nA, 10 nA after the detector settles | 229 us | 4 | 332 to 453 s |
| wake | calibration, steady packets, power-down, wake | 71 us | 3 | 286 to 350 s |
| pdcurrent | power-down in the dark | 4 us | 1 | 6 s |
| noise | node capacitance, comparator trip point, `.noise` | no transient | 3 | 12 to 14 s |
| logic | controller bench and reset test in Icarus | 12.2 ms | 1 | under 1 s |
| overload | front end at 1 or 10 uA | 3 us | 6 | 70 to 143 s |
| loop_packets | comparator, one-shot and integrator, 10 nA packets | 30 us | 3 | 37 to 39 s |
| trimdac_steps | every code of the ladder, and sleep | 34 us | 3 | 30 to 35 s |
| comparator_delay | trip points, 0.5 mV/ns ramps from VRESET at three thresholds | 3.3 and 2 x 1.3 us | 3 | 16 s |
| oneshot_pulse | pulse, refire, short input pulse, sleep | 1.1 us | 3 | 12 to 13 s |
| oneshot_glitch | crossings at 0.1 and 10 nA with a glitch on VTRIM | 3.8 us | 3 | 24 to 28 s |
| input_pin_step | pin steps at the cal and run edges, reference switch-in, reset from 0.27 V | 24 and 44 us | 3 | 4 to 5 s |
| input_leakage | node leakage, pin slope and headroom, node capacitance | DC and AC | 4 | 1 to 2 s |
| bias_levels | bias levels and branch currents, sleep current, kicks on vb and vbc | 10 us | 3 | 1 s |

The benches clock the controller from an event-domain oscillator rather than an analog source with
200 ps edges, because the clock reaches only the controller and an analog clock costs about 40 time
points a cycle over the whole circuit. This stands in `signoff/pending`.

## Files

| folder | contents |
|---|---|
| `spice/` | one subcircuit a file: the six leaf blocks, `tally_frontend` and `tally_channel` |
| `rtl/` | `tally_controller.sv` and the d_cosim wrapper `tally_cosim.v` |
| `benches/` | ngspice decks of the channel and of each block, and the bench supplies |
| `measure/` | figures from the channel decks' waveforms, run by signoff after each deck |
| `tb/` | the controller bench and the reset test, in Icarus |
| `signoff/` | `tally.toml`, the copy of the locked limits, and `pending` |
| `crossings/` | `crossings.toml`, the corners that the ranges allow and CI does not run |
| `tests/` | tests of the measurement code, with their inputs in `cases/`, and planted faults in `faults/` |
| `doc/` | `design_review.rst` and `failures.rst` |
