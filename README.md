# CODRA

CODRA is a hybrid digital LDO hard macro in IHP SG13G2. It holds VOUT at 1.0 V within 15 mV from 0.5 to 10 mA, from VIN = 1.14 to 1.32 V over -20 to 85 C, and feeds the VCO and LO divider of a radio that sits beside switching logic. A digital integral loop sets how many of 32 PMOS unit switches are on and then parks in a dead zone, and an analog error amplifier sets the on-gate voltage of the enabled switches through VLO, the low rail of their NAND2 drivers (the hybrid fine loop of *Circuits and Techniques for Cell-based Analog Design Automation of Low Dropout Regulators*, section 5.2).

```
 VIN ──────────┬───────────────┬──────────────────────────────┐
               │               │                              │
 IBIAS ─► codra_bias ─ nbias, vfloor                  codra_array (32 units)
 VREF  ─►  RC filter ─ vreff ─────────────┐           PMOS switch + NAND2 driver
 CLK ─► clock gate (PD) ─ ck ─► codra_clkbuf ─► comparators                  │
               │                          │                   ├────────► VOUT
               │      codra_cmp x2 ◄── fb_lo, fb_hi ──┐       │  Cout 250 pF
               │      (StrongARM + SR)                │       │  cap_cmim
               │         │ below, above         codra_divider ◄┤
 PD ──► codra_ctrl (SV, d_cosim) ◄─ at_floor, at_ceiling ─┐  fb │
               │     en[31:0], on ──► array               │    ▼
               │     aen ──► bias, divider, amplifier   codra_ea ── VLO ──► array
 VSS ──────────┴───────────────────────────────────────────────────────────────┘
```

## Ports

| port | direction | range | notes |
|---|---|---|---|
| VIN | supply | 1.14 to 1.32 V | array, analog blocks and controller |
| VSS | ground | 0 V | |
| VOUT | output | 1.0 V, 0 to 10 mA | Cout (250 pF cap_cmim) is inside the macro |
| VREF | input | 0.7 V | filtered inside to VREFF |
| IBIAS | input | 10 uA sunk | |
| CLK | input | 100 MHz | gated by PD with a kit clock-gate cell |
| PD | input | high = off | asynchronous reset of the controller |

## Results

Every figure below is from the schematic with estimated wire loads, made by `signoff run signoff/codra.toml` on commit 5130ea4 (2026-12-23) unless another run is named. Rows that are not met are listed, with their reasons, in signoff/pending.

| row | limit | typical | slow_cold | fast_hot | status |
|---|---|---|---|---|---|
| function_typical (regulation.error_mv) | at most 15 mV | 13.7 mV, no PARK exit | | | met |
| function (regulation.error_mv) | at most 15 mV | 13.7 mV | 31.5 mV | 59.2 mV | not met |
| accuracy (accuracy.error_mv, 20 mismatch samples) (2) | at most 15 mV | 0.46 to 4.60 mV | 0.43 to 4.82 mV | 2.13 to 7.58 mV | met |
| psrr_1k (psrr.psrr_1k_db) | at least 30 dB | 29.1 dB | 26.5 dB | 26.6 dB | not met |
| phase_margin (loopgain.pm_deg, 0.5 and 10 mA) | at least 45 deg | 85.0 deg | 88.1 deg | 55.0 deg | met |
| undershoot (load_step.undershoot_mv) | at most 50 mV | 52.7 mV | 38.3 mV | run stopped (time step too small) | not met |
| wakeup (wakeup.settle_us) | at most 2 us | 1.75 us | 2.77 us | 1.29 us | not met |
| pd_current (powerdown.ivin_ua) | at most 10 uA | 1.24 uA | 1.10 uA (1) | 5.54 uA | met |
| iq (quiescent.iq_ua) | at most 300 uA | 103.7 uA | | | met |
| array_current (array_dc.iout_ma, own row) | at least 15 mA | 31.7 mA | 17.0 mA | 68.2 mA | met |
| psrr_100k (stretch) | at least 20 dB | 3.4 dB | 3.1 dB | 3.8 dB | not met |
| ripple (stretch, regulation.ripple_mv at 5 mA) | at most 5 mV | 3.8 mV | 6.3 mV | 6.5 mV | not met |
| model_agreement, controller rows | | | | | not built |

![VOUT, code and VLO in the regulation run at typical](doc/img/regulation_typical.png)

The plot is made by `make` (scripts/plot_regulation.gp); the committed copy is from the regulation run at typical of the sign-off run on commit 5130ea4. It shows the wake-up into 0.5 mA, then the 5 and 10 mA plateaus, each reached through a 100 ns load edge.

(1) In the sign-off run the slow_cold operating point of the powerdown bench failed. The figure is from `signoff sim signoff/codra.toml powerdown --corner slow_cold` once the bench gave the operating point a starting guess (doc/failures.rst); the same deck gave 1.24 uA at typical and 5.54 uA at fast_hot.

(2) In the sign-off run 10 of the 60 samples ran out of time in failing operating points. The figures are from `signoff sim signoff/codra.toml accuracy` on all 60 samples once the bench gave the operating point a starting guess and a 1 TOhm shunt on every node (doc/failures.rst).

The phase-margin, supply-rejection and accuracy figures come from the parked-code bench with both comparator decisions held low. The array at ss, 1.14 V and 85 C carries 16.6 mA (`make array-slow-hot`). Recorded runs outside CI are in doc/records.rst, and the design's failures with their causes in doc/failures.rst.

## Simulation cost

A closed-loop microsecond of the whole circuit costs about 165 to 210 s of CPU at typical with ngspice-45 on this machine. `make cpu` (1.1 us from the release at 5 mA) took 210 s with eleven other runs on the 8 cores, and the bench runs of 2026-12-22 gave 165 to 185 s a microsecond. The longest CI run is the 8 us regulation bench, about 25 minutes at typical and 34 minutes at slow_cold. The bench lengths were cut to these values from it (regulation 8 us, load step 4.5 us, wake-up 3 us, quiescent 4 us). The whole sign-off run does not stay under the 30 minutes aimed at. The clean-clone CI run of commit def6c64 took 2886 s. The clean-clone run of commit 0f40379 spent 2165 s in the sign-off's simulations, where the three regulation runs (about 34 minutes each beside the other benches) set the length. That run failed on one loop-gain run, which the next commit mended (doc/failures.rst).

## Layout of the project

| folder | contents |
|---|---|
| spice/ | one block a file, the top level (codra.spice, codra_core.spice), the controller's d_cosim wrapper and the wire loads |
| rtl/ | the controller (SystemVerilog) and its cosimulation wrapper |
| benches/ | plain ngspice decks, one a figure family |
| scripts/ | measurement of waveforms (Tcl), controller synthesis (Yosys Tcl), plots |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | tests of the measurement script and the controller testbench |
| layout/ | the Magic script that draws codra_array, and its plot |
| doc/ | design review table, design failures, recorded runs, corner crossings |

## Tools

The project needs `signoff`, the sign-off command installed on the build machine, besides ngspice 45 with the IHP SG13G2 PDK under `$PDK_ROOT`, Icarus Verilog 13 (with libvvp for d_cosim), Yosys with read_slang, Magic, netgen and KLayout for the drawn array, tclsh 8.6, and gnuplot and $PYTHON_EXE with its klayout module for the plots. `signoff` judges every row of the specification from the benches; its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on signoff/pending, which lists each unmet row and each part not built yet with its reason. CI's sign-off run ends today in SIGNOFF OPEN (clean-clone run of commit c476b73), so the macro is not signed off.

## Running

The test command, which CI runs through `.ci/run`:

    make rtl test layout && signoff run signoff/codra_array.toml && signoff run signoff/codra.toml

`make` runs the main job, the regulation bench at the typical corner, and plots VOUT, the code and VLO to doc/img/regulation_typical.png. `make layout` draws codra_array in Magic into build/layout, and `make layout-png` plots it to doc/img/codra_array_layout.png. `make crossings` runs the block benches at the corner crossings (doc/crossings.rst). `make test` runs the controller testbench on the RTL and on the kit-cell netlist, and the tests of the measurement script. One bench at one corner runs with `signoff sim signoff/codra.toml BENCH --corner typical`.
