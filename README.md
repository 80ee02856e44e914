# AlgebraicRef

AlgebraicRef is an all-MOS 0.55 V voltage reference IP on SKY130 for a wearable biosensor chip. It runs from 1.6 V to 1.98 V over -20 C to 85 C and needs no pnp. A diode-connected nfet_01v8 and a diode-connected pfet_01v8 run near their flat points. Their gate voltages VN and VP drift in opposite directions with temperature and with the process corners, and a res_high_po divider sums them into VC so that the drifts cancel. The bias generator sets each diode's current as beta V0^2, with V0 a resistor-ratio voltage of a weak-inversion beta multiplier, so the resistor sheet does not reach the output. A 4-bit static trim sets the PMOS branch current, and so the slope of VP, and corrects the temperature coefficient after a one-point test at 27 C. A unity-gain OTA buffers VC onto VREF.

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

The figures below come from a whole `signoff run signoff/algebraicref.toml` of commit 0439161, with the core (ztc_core) extracted from its layout and the other blocks as schematics, at the five corners of the specification and two crossings (ss_cold_res_low: ss, 1.6 V, -20 C, res and cap low; ff_hot_low: ff, 1.6 V, 85 C, res and cap high). Rows whose figure is a DC value are the same on the schematic. The verdict of that run is SIGNOFF OPEN: `signoff/pending` lists the rows not built yet and the line regulation row, which is unmet after three attempts.

| Row | Limit | Worst | Where | Core |
|---|---|---|---|---|
| Temperature coefficient after the one-point trim (box, -20 to 85 C) | at most 150 ppm/C | 15.2 ppm/C | ff_hot_low, 1.6 V | extracted |
| Untrimmed output, 3-sigma of 30 mismatch samples | 0.528 to 0.572 V | 0.5413 to 0.5664 V | ss_cold | extracted |
| Start-up after a 10 us ramp, to 1% | at most 50 us | 39.8 us | ss_cold, 10 samples a corner | extracted |
| PSRR at 10 kHz | at least 26 dB | 38.1 dB | ss_cold | extracted (39.7 dB on the schematic) |
| Supply current | at most 40 uA | 18.4 uA | tt | extracted |
| Test pin error 100 us after select, 85 C | at most 1 mV | 0.016 mV | fs_cold | extracted |
| VREF untrimmed | 0.5445 to 0.5555 V | 0.5503 V | tt | extracted |
| VREF untrimmed, every corner and crossing | 0.528 to 0.572 V | 0.5367 to 0.5613 V | ff_hot_low, ss_cold_res_low | extracted |
| Buffer phase margin | at least 55 deg | 64.4 deg | ss_cold_res_low | extracted |
| Output noise, 10 Hz to 100 kHz (stretch, .noise estimate) | at most 100 uVrms | 84.3 uVrms | ff_hot | extracted |
| Line regulation, 1.6 to 1.98 V at 27 C (project row) | at most 1 %/V | 1.17 %/V, unmet | ss_cold_res_low | extracted |
| Trim code over 10 mismatch samples (project row) | 1 to 14 | 5 to 10 | ff_hot, ss_cold | extracted |
| Untrimmed 3-sigma, every corner (project stretch row) | 0.528 to 0.572 V | 0.5247 V low, 0.5737 V high, unmet | ff_hot_low, ss_cold_res_low | extracted |
| Model against transistors | at most 0.2% | not built | | |

The core alone (`signoff run signoff/core.toml` of the same commit) passes DRC, LVS and its row on the extracted layout: VC at the untrimmed code 0.5436 to 0.5546 V over the five corners, in 32,603 um^2.

![ztc_core layout](doc/ztc_core_layout.png)

Drawn by `make layout-png` from the GDS that `make layout` builds.

## Use

Two commands do all the set-up on a fresh machine of this project's kind (SKY130 under `PDK_ROOT`, ngspice, Yosys and `signoff` installed):

    make typical      # the whole reference at tt: VREF, supply current, TC after the trim at 1.8 V
    bash .ci/run      # installs what the tests use, rebuilds ip/ctrl.spice, runs signoff and pytest

`make sweeps` prints the flat points of both diodes under the bias generator's own current law, `make layout` draws the core into `build/layout/` and `make budget` splits the untrimmed spread at ss_cold by contributor.

## Sign-off

The project needs the `signoff` command, which judges every row of `signoff/algebraicref.toml` at the corners of the specification and the core's DRC, LVS and extracted row in `signoff/core.toml`. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, which CI prints at the end of every run.

## Layout of the tree

| Folder | Content |
|---|---|
| `ip/` | one SPICE subcircuit a block, and the top level `algebraicref.spice` |
| `layout/` | `ztc_core.tcl`, the Magic script that draws the core |
| `rtl/` | `ctrl.sv`, mapped onto sky130_fd_sc_hd cells by `scripts/ctrl_spice.py` into `ip/ctrl.spice` (generated) |
| `benches/` | ngspice decks of the rows |
| `algebraicref/` | tester procedure, measurement helpers and the command benches |
| `signoff/` | configuration, locked limits and the pending list |
| `tests/` | pytest tests, their inputs in `tests/cases/`, and the planted faults |
| `doc/` | design notes, design review, design failures and the core's layout plot |
