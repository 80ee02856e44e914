# AlgebraicRef

AlgebraicRef is an all-MOS 0.55 V voltage reference IP on SKY130 for a wearable biosensor chip. It runs from 1.6 V to 1.98 V over -20 C to 85 C and needs no pnp. A diode-connected nfet_01v8 and a diode-connected pfet_01v8 run near their flat points. Their gate voltages VN and VP drift in opposite directions with temperature and with the process corners, and a res_high_po divider sums them into VC so that the drifts cancel. The bias generator sets each diode's current as beta V0^2, with V0 a resistor-ratio voltage of a weak-inversion beta multiplier, so the resistor sheet does not reach the output. A 4-bit static trim sets the PMOS branch current, and so the slope of VP, and corrects the temperature coefficient after a one-point test at 27 C, or after a second insertion at 85 C (two-point). A unity-gain OTA buffers VC onto VREF. EN low powers the reference down to under 0.1 uA at tt, with VREF pulled to VSS, and EN high wakes it within 50 us.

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
       EN -->|             |--> PD, PD_B to bias_gen and ota
            +-------------+         +------------+
```

## Results

The figures below come from a whole `signoff run signoff/algebraicref.toml` of commit 1ec917c, with all four analog blocks (bias_gen, ztc_core, ota and test_mux) extracted from their layouts with their wiring capacitance and the control logic simulated from its routed netlist, at the five corners of the specification and two crossings (ss_cold_res_low: ss, 1.6 V, -20 C, res and cap low; ff_hot_low: ff, 1.6 V, 85 C, res and cap high). The verdict of that run is SIGNOFF OPEN. The two-point row, which misses by one or two codes at five of 21 samples, is the one row that fails, and it is listed in `signoff/pending` with the stretch row of the untrimmed spread at every corner, which misses at both crossings, and the macro, which is not assembled yet. All six planted faults were caught. The datasheet (`doc/datasheet.rst`) is written from the same run.

| Row | Limit | Worst | Where | Source |
|---|---|---|---|---|
| Temperature coefficient after the one-point trim (box, -20 to 85 C) | at most 150 ppm/C | 21.7 ppm/C | ss_cold_res_low, 1.98 V | extracted blocks |
| Untrimmed output, 3-sigma of 30 mismatch samples | 0.528 to 0.572 V | 0.5439 to 0.5671 V | ss_cold | extracted blocks |
| Start-up after a 10 us ramp, to 1% | at most 50 us | 37.8 us | ss_cold, 10 samples a corner | extracted blocks |
| PSRR at 10 kHz | at least 26 dB | 35.7 dB | ss_cold | extracted blocks |
| Supply current | at most 40 uA | 17.5 uA | tt | extracted blocks |
| Test pin error 100 us after select, 85 C | at most 1 mV | 0.024 mV | fs_cold | extracted blocks |
| Model against transistors | at most 0.2 % | 0.021 % | sf_cold | model and extracted blocks |
| Output noise, 10 Hz to 100 kHz (stretch, .noise estimate) | at most 100 uVrms | 85.3 uVrms | ff_hot | extracted blocks |
| VREF untrimmed | 0.5445 to 0.5555 V | 0.5509 V | tt | extracted blocks |
| VREF untrimmed, every corner and crossing | 0.528 to 0.572 V | 0.5380 to 0.5629 V | ff_hot_low, ss_cold_res_low | extracted blocks |
| Buffer phase margin | at least 55 deg | 74.4 deg | ss_cold_res_low | extracted blocks |
| Control logic bench, 128 words | 0 failures | 0 | once | RTL and routed netlist |
| Reset test in Icarus | 0 unknown outputs | 0 | once | RTL and routed netlist |
| Flow slack, slow and fast corners, 5% derate | at least 0 ns | 0.468 ns and 0.172 ns | hold | routed logic |
| Flow routing and DRC violations | 0 | 0 | once | routed logic |
| Power-down current (project row) | at most 1 uA, 0.1 uA at tt | 68 nA; 0.89 nA at tt | ff_hot | extracted blocks |
| Wake-up from EN after 100 us of power-down (project row) | at most 50 us | 32.1 us | ff_hot_low, 10 samples a corner | extracted blocks |
| Wake-up after 1 ms and after 1 us of power-down (project rows) | at most 50 us | 32.9 us and 22.1 us | ff_hot_low, ff_hot | extracted blocks |
| VREF peak over its final value after 1 us of power-down, at 20 pF and 1 MOhm (project row) | at most 5 % | 4.1 % | ff_hot | extracted blocks |
| Start-up with EN rising in the supply ramp (project row) | at most 50 us | 40.1 us | ff_hot_low | extracted blocks |
| Start-up at the crossings (project row) | at most 50 us | 40.3 us | ff_hot_low, 10 samples | extracted blocks |
| VREF back within 0.1 % after a change of TSEL (project row) | at most 100 us | 47.7 us | ff_hot_low | extracted blocks |
| Line regulation, 1.6 to 1.98 V at 27 C (project row, tightened from 1 %/V) | at most 0.63 %/V | 0.53 %/V | ss_cold_res_low | extracted blocks |
| Slope shift with supply at the one-point code (project row) | at most 3 ppm/C | 2.22 ppm/C | ss_cold | extracted blocks |
| Two-point code against the best, worst supply (project row) | at most 2 ppm/C | 15.42 ppm/C, unmet | fs_cold, 3 samples a corner | extracted blocks |
| Trim code over 10 mismatch samples (project row) | 1 to 14 | 4 to 8 | ff_hot, ss_cold | extracted blocks |
| Trim prediction excess (project row) | at most 30 ppm/C | 14.15 ppm/C | ff_hot_low | extracted blocks |
| Model at codes 0 and 15 and the other supply (project row) | at most 0.2 % | 0.095 % | sf_cold | model and extracted blocks |
| Model slope against transistors (project row) | at most 7.5 ppm/C | 1.63 ppm/C | ss_cold_res_low | model and extracted blocks |
| Trim weights in place (project row) | at most 1 % | 0.000 % | every corner | extracted blocks |
| Model's own trim excess (project row) | at most 30 ppm/C | 14.9 ppm/C | ff_hot_low | model |
| Model noise against .noise (project row) | at most 20 % | 4.3 % | ss_cold_res_low | model and extracted blocks |
| Buffer phase margin over the rated load, at 30 pF and at 300 kOhm (project rows) | at least 55 deg | 74.4, 66.6 and 68.5 deg | ss_cold_res_low | extracted blocks |
| Operating point settled, VREF drift over 10 us (project row) | at most 0.01 mV | 0 mV | every sample | extracted blocks |
| Untrimmed 3-sigma, every corner (project stretch row) | 0.528 to 0.572 V | 0.5274 to 0.5747 V, unmet | ff_hot_low, ss_cold_res_low | extracted blocks |

Every analog block is drawn, and each passes DRC, LVS and its own row on its extracted layout at the five corners (`signoff run` of each block's configuration at commit 405bc2f, SIGNOFF PASS for all four):

| Block | Area | Area goal | Row on the block alone | Over five corners |
|---|---|---|---|---|
| ztc_core | 32,603 um^2 | none | VC at the untrimmed code | 0.5444 to 0.5554 V |
| bias_gen | 10,668 um^2 | 11,500 um^2 | pb unit current over beta V0^2 | 0.263 to 0.332 |
| ota | 13,910 um^2 | 16,000 um^2 | offset in unity gain at 0.55 V | 0.029 to 0.036 mV |
| test_mux | 1,191 um^2 | 1,500 um^2 | on-resistance from VN to TPIN at 1.6 V | 8.1 to 16.7 kOhm |

![ztc_core layout](doc/ztc_core_layout.png)
![bias_gen layout](doc/bias_gen_layout.png)
![ota layout](doc/ota_layout.png)
![test_mux layout](doc/test_mux_layout.png)

Each picture is drawn by `make layout-png` from the GDS that `make layout` builds.

## Use

Two commands do all the set-up on a fresh machine of this project's kind (SKY130 under `PDK_ROOT`, the OpenROAD flow under `FLOW_HOME`, ngspice, Yosys, Magic, Netgen, KLayout, OpenROAD and `signoff` installed; Icarus Verilog is installed by CI, and both commands put the Python packages into a virtual environment in `build/venv`, since a system Python may refuse pip):

    make typical      # the whole reference at tt: VREF, supply current, TC after the trim at 1.8 V
    bash .ci/run      # installs what the tests use, runs the flow, draws every block, runs signoff and pytest

`make sweeps` prints the flat points of both diodes under the bias generator's own current law, `make layout` draws every block into `build/layout/`, `make flow` takes the control logic through the OpenROAD flow into `build/flow/`, `make budget` splits the untrimmed spread at ss_cold by contributor, `make en-pulse` runs power-downs of 10 ns to 1 us at sf_cold, ss_cold and tt, and `make plots RUN=<commit>` draws the datasheet's curves from the records of the last `signoff run`.

## Sign-off

The project needs the `signoff` command, which judges every row of `signoff/algebraicref.toml` at the corners of the specification, with every analog block extracted from its layout, and each drawn block's DRC, LVS, extraction, own row and area goal in `signoff/core.toml`, `signoff/bias_gen.toml`, `signoff/ota.toml` and `signoff/test_mux.toml`. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, which CI prints at the end of every run.

## Layout of the tree

| Folder | Content |
|---|---|
| `ip/` | one SPICE subcircuit a block, and the top level `algebraicref.spice` |
| `layout/` | one Magic script a block (`ztc_core.tcl`, `bias_gen.tcl`, `ota.tcl`, `test_mux.tcl`) and the procedures they share (`procs.tcl`) |
| `rtl/` | `ctrl.sv`, taken through the stock sky130hd flow (`flow/`, `make flow`) and typed out from the routed netlist by `scripts/ctrl_spice.py` into `ip/ctrl.spice` (generated) |
| `tb/` | the control logic's self-checking testbench and its reset test, run in Icarus by the logic bench |
| `flow/` | the OpenROAD flow's configuration, SDC and run script for the control logic |
| `benches/` | ngspice decks of the rows |
| `algebraicref/` | the model and its trim search, the tester sequence, measurement helpers and the command benches |
| `signoff/` | configuration, locked limits and the pending list |
| `tests/` | pytest tests, their inputs in `tests/cases/`, and the planted faults |
| `doc/` | datasheet and its curves, design notes, design review, design failures and a layout plot of each block |
