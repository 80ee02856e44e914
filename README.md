# AlgebraicRef

AlgebraicRef is an all-MOS 0.55 V voltage reference IP on SKY130 for a wearable biosensor chip. It runs from 1.6 V to 1.98 V over -20 C to 85 C and needs no pnp. A diode-connected nfet_01v8 and a diode-connected pfet_01v8 are biased from a beta-multiplier current. Their gate voltages VN and VP drift in opposite directions with temperature and with the process corners, and a res_high_po divider sums them into VC so that the drifts cancel. A 4-bit static trim sets the PMOS branch current, and so the slope of VP, and corrects the temperature coefficient after a one-point test at 27 C. A unity-gain OTA buffers VC onto VREF.

```
            +-------------+ PB  +----------------------------+ VC  +-----------+
   VDD ---->|  bias_gen   |---->|  ztc_core                  |---->|    ota    |---> VREF
            | beta mult.  |     |  MN diode -> VN --R1--+    |     | unity gain|     20 pF || 1 MOhm
            | + start-up  |     |  MP diode -> VP --R2--+-VC |     +-----------+
            +-------------+     |  PMOS trim legs    R3 to VSS|
                  | PB          +---------^------------------+
                  v                       | TRIM_ON, TRIM_OFF  VN, VP
            +-------------+  SEL_*  +-----+------+          |
  TSEL[1:0]>|    ctrl     |-------->|  test_mux  |<---------+
  TRIM[3:0]>| (kit cells) |         | 3 TGs      |----> TPIN (tester, 10 pF)
            +-------------+         +------------+
```

## Results

The figures below come from the schematic (no layout is extracted yet), in a whole `signoff run signoff/algebraicref.toml` of commit fab4cd4, whose circuits are those of this tree, with the kit's tt, ss, ff, sf and fs cards. The verdict of that run is SIGNOFF OPEN, because the rows in `signoff/pending` are not built yet.

| Row | Limit | Worst | Where |
|---|---|---|---|
| Temperature coefficient after the one-point trim (box, -20 to 85 C) | at most 150 ppm/C | 31.9 ppm/C | fs_cold, 1.98 V |
| Untrimmed output, 3-sigma of 30 mismatch samples | 0.528 to 0.572 V | 0.5315 to 0.5682 V | ss_cold |
| Start-up after a 10 us ramp, to 1% | at most 50 us | 38.0 us | ss_cold, 10 samples a corner |
| PSRR at 10 kHz | at least 26 dB | 30.5 dB | sf_cold |
| Supply current | at most 40 uA | 16.7 uA | tt |
| Test pin error 100 us after select, 85 C | at most 1 mV | 0.029 mV | fs_cold |
| VREF untrimmed | 0.5445 to 0.5555 V | 0.5486 V | tt |
| VREF untrimmed, every corner | 0.528 to 0.572 V | 0.5382 V | sf_cold |
| Buffer phase margin | at least 55 deg | 63.1 deg | ff_hot |
| Output noise, 10 Hz to 100 kHz (stretch, .noise estimate) | at most 100 uVrms | 66.7 uVrms | ff_hot |
| Model against transistors | at most 0.2% | not built | |

## Use

Two commands do all the set-up on a fresh machine of this project's kind (SKY130 under `PDK_ROOT`, ngspice, Yosys and `signoff` installed):

    make typical      # the whole reference at tt: VREF, supply current, TC after the trim at 1.8 V
    bash .ci/run      # installs what the tests use, rebuilds ip/ctrl.spice, runs signoff and pytest

`make sweeps` prints the flat points of both diodes under the bias generator's own current law.

## Sign-off

The project needs the `signoff` command, which judges every row of `signoff/algebraicref.toml` at the corners of the specification. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, which CI prints at the end of every run.

## Layout of the tree

| Folder | Content |
|---|---|
| `ip/` | one SPICE subcircuit a block, and the top level `algebraicref.spice` |
| `rtl/` | `ctrl.sv`, mapped onto sky130_fd_sc_hd cells by `scripts/ctrl_spice.py` into `ip/ctrl.spice` (generated) |
| `benches/` | ngspice decks of the rows |
| `algebraicref/` | tester procedure, measurement helpers and the command benches |
| `signoff/` | configuration, locked limits and the pending list |
| `tests/` | pytest tests, their inputs in `tests/cases/`, and the planted faults |
| `doc/` | design notes, design review and design failures |
