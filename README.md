# Ciel-Tally

Ciel-Tally is a pixel-level digital integration channel for a SWIR InGaAs line-scan readout in IHP
SG13G2. The detector current discharges an integration node of about 18.6 fF (noise bench, typ, 85 C) from VRESET. Each time the
node falls to the trimmed threshold VTRIM, a comparator fires a one-shot of about 5 ns that resets the
node and adds one count to an 18-bit frame counter, so each count stands for one packet of 62500 e-.
A successive-approximation search calibrates the packet at every enable. It times eight packets of a
10 nA reference current against the 20 MHz clock and sets a 5-bit trim of the threshold. The
controller is synthesisable SystemVerilog and runs inside ngspice through d_cosim and Verilator.

```
              +-------------------- front end ---------------------------+
 det  ------> | input stage --int--+-- cmim + reset switch <----+          |
 iref ------> | DI, DI_ref,        |                            | rst      |
              | cascode steering   +--> comparator --cmp--> one-shot ----+-----> tick
              +--------------------------^-------------------------------+
 vreset, vref --> trim DAC --vtrim-------+      ^ trim, trim_b    ^ hold, run, cal and complements
 ibias ---------> bias --vb, vbn, vbp --> all analog blocks       |
 clk, en, pd, stop -----------------------------> controller -----+--> count[17:0], ready, trim[4:0]
```

## Results

All figures come from one `signoff run signoff/tally.toml` of this tree, on schematics with the
kit's junctions and estimated wire loads, and the controller in the loop through d_cosim. The channel
rows run at typ, slow_cold and fast_hot, the packet at 10 nA also over five fixed mismatch seeds at each
corner. Where a row has seeds, the table gives the range over the nominal run and the seeds.

| row | limit | typ | slow_cold | fast_hot | bench | state |
|---|---|---|---|---|---|---|
| function_typ, function | 19 to 21 counts in 20 us | 20 | 19 | 20 | channel | met |
| one_count_per_reset | 0 | 0 | 0 | 0 | channel | met |
| packet_10n | 62500 e- within 1.5 % | 62278 to 62921 | 62277 to 63035 | 62419 to 62896 | channel | open: 2 of 15 runs stop in ngspice |
| packet_match | at most 3 % | 1.26 % | 1.30 % | 1.13 % | lowcurrent | met |
| calibration_time | at most 60 us | 41.9 us | 42.9 us | 42.6 us | channel | met |
| wake_time | at most 2 us | 1.15 us | 1.15 us | 1.15 us | wake | met |
| wake_first_packet | at most 1 % | 3.95 % | 2.74 % | 3.29 % | wake | open |
| wake_keeps_trim | 0 codes | 0 | 0 | 0 | wake | met |
| power | at most 10 uW at typ | 4.28 uW | | | channel | met |
| powerdown_current | at most 50 nA at fast_hot | | | 36.8 nA | pdcurrent | met |
| packet_noise, at 85 C | at most 150 e- rms | 81.6 | 92.2 | 75.9 | noise | met |
| packet_noise_low, stretch | at most 80 e- rms | 81.6 | 92.2 | 75.9 | noise | missed |
| logic_bench, logic_reset | 0 | 0, 0 | | | logic | met |
| model_period, flow rows | | | | | | not built |

The noise figure is an estimate: kTC of the node from its capacitance at 85 C, added in quadrature to
the comparator's and ladder's noise from `.noise` at the crossing, referred to the input with the
low-frequency gain and integrated from 50 Hz to 10 GHz. Over the seeds the search lands on codes 10 to
18 at typ, 27 to 31 at slow_cold and 2 to 10 at fast_hot.

The same run holds the block rows of the project's own configuration. They are met at every corner
except `node_leakage_low_supply`, which is open (425.6 pA at fast_hot and 1.08 V).

| block row | limit | typ | slow_cold | fast_hot |
|---|---|---|---|---|
| comparator lag behind its trip point, 0.5 mV/ns | at most 12 ns | 6.25 ns | 5.89 ns | 6.80 ns |
| comparator current | at most 4 uA | 3.06 uA | 2.57 uA | 3.42 uA |
| one-shot pulse | 3 to 6 ns | 5.21 ns | 5.58 ns | 5.57 ns |
| one-shot blanking | 110 to 250 ns | 175 ns | 145 ns | 210 ns |
| pulses for a glitch of a few mV at the crossing | 1 | 1 | 1 | 1 |
| trim step | 4.36 to 5.32 mV | 4.90 mV | 4.79 to 5.03 mV | 4.91 mV |
| node leakage over the ramp at 0.5 nA | at most 1.25 pA | 0.30 pA | 0.04 pA | 0.23 pA |
| reference pin step at the cal edge | at most 0.2 mV | 0.0002 mV | 0.0002 mV | 0.0002 mV |
| tick rate at 1 and 10 uA | 4 to 10 MHz | 5.49 to 5.50 | 4.50 to 4.59 | 9.86 to 9.96 |

Everything that is not met or not built stands in `signoff/pending` with its reason, and
`doc/failures.rst` records each design failure met so far with its cause and fix.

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

The machine must also carry ngspice 45, Verilator 5, Icarus Verilog and the ihp-sg13g2 kit under
`$PDK_ROOT`. `.ci/run` checks for each of them and fails when one is missing.

## Benches

Each bench is a plain ngspice deck in `benches/`, listed in `signoff/tally.toml`. The channel decks
run the whole circuit with the controller and write waveforms that `measure/` turns into figures.
CPU times are the user time of one `signoff sim signoff/tally.toml BENCH --corner typ --samples 0` on
this machine. No run exceeds 8 minutes of one core. One whole `signoff run` took 8 min 45 s on
8 cores.

| bench | what it runs | simulated | CPU at typ |
|---|---|---|---|
| channel | enable, calibration, a 20 us frame at 10 nA | 67 us | 171 s |
| lowcurrent | calibration, packets at 0.5 nA, 10 nA after the detector settles | 218 us | 310 s |
| wake | calibration, steady packets, power-down, wake | 62 us | 153 s |
| pdcurrent | power-down in the dark | 4 us | 7.5 s |
| noise | node capacitance, comparator trip point, `.noise` | no transient | 9.5 s |
| logic | controller bench and reset test in Icarus | 12.2 ms | 4.3 s |
| overload | front end at 1 and 10 uA | 3 us each | 88 s each |
| trimdac_steps | every code of the ladder, and sleep | 34 us | 43 s |
| comparator_delay | trip point, 0.5 mV/ns ramps at three thresholds | 1.4 us | 21 s |
| oneshot_pulse | pulse, refire, short input pulse, sleep | 1.1 us | 13 s |
| oneshot_glitch | crossings at 0.1 and 10 nA with a glitch on VTRIM | 3.8 us | 24 s |
| input_pin_step | pin steps at the cal and run edges | 24 us | 1.9 s |
| input_leakage | node leakage, pin levels and headroom | DC | 2.1 s |
| bias_levels | bias levels and branch currents, sleep current | DC | 1.3 s |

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
| `tests/` | tests of the measurement code, with their inputs in `cases/` |
| `doc/` | `design_review.rst` and `failures.rst` |
