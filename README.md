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

Figures are from the schematic with estimated wire loads unless marked otherwise. The run that made each figure is named beside it.

The table holds the figures of single-bench runs made while designing (`signoff sim signoff/codra.toml BENCH --corner CORNER`, 2026-12-22), on the schematic with estimated wire loads. "not run" means that the bench has not been run at that corner outside CI; CI's own run prints every row at every corner. Rows that are not met are listed, with their reasons, in signoff/pending.

| row | limit | typical | slow_cold | fast_hot | status |
|---|---|---|---|---|---|
| function_typical, function (regulation.error_mv) | at most 15 mV | 91.8 mV (0.5 mA cycles; 5 and 10 mA within 8 mV) | not run | not run | not met |
| accuracy (accuracy.error_mv) | at most 15 mV | 1.0 to 3.8 mV (3 mismatch samples) | 1.8 mV (no mismatch) | 4.8 mV (no mismatch) | met where run |
| psrr_1k (psrr.psrr_1k_db) | at least 30 dB | 28.3 to 29.6 dB (3 mismatch samples) | 26.5 dB | 26.5 dB | not met |
| phase_margin (loopgain.pm_deg, 0.5 and 10 mA) | at least 45 deg | 78.8 deg | 81.2 deg | 43.6 deg | not met |
| undershoot (load_step.undershoot_mv) | at most 50 mV | 170 mV, hunting | not run | not run | not met |
| wakeup (wakeup.settle_us) | at most 2 us | 1.49 us | 1.87 us | not settled in 3 us | not met |
| pd_current (powerdown.ivin_ua) | at most 10 uA | not run | not run | 5.56 uA | met at fast_hot |
| iq (quiescent.iq_ua) | at most 300 uA | 187 uA (VOUT swings 0.81 to 1.19 V) | | | met |
| array_current (array_dc.iout_ma, own row) | at least 15 mA | 31.7 mA | 17.0 mA | 68.2 mA | met |
| psrr_100k (stretch) | at least 20 dB | 3.1 to 3.4 dB | 2.8 dB | 3.6 dB | not met |
| ripple (stretch, regulation.ripple_mv at 5 mA) | at most 5 mV | 0.13 mV | not run | not run | met at typical |
| model_agreement, controller rows | | | | | not built |

The phase-margin, supply-rejection and accuracy figures come from the parked-code bench with both comparator decisions held low; the pd_current figure predates the larger minimum load, whose switch is off in power-down.

Recorded runs outside CI are in doc/records.rst, and the design's failures with their causes in doc/failures.rst.

## Simulation cost

A closed-loop microsecond of the whole circuit costs about 165 to 185 s of CPU at typical with ngspice-45 on this machine: the first 12 us regulation run took 2214 s, a 3 us wake-up run 493 to 529 s, a 4.5 us load step 784 to 791 s and a 4 us quiescent run 628 to 711 s. The longest CI run is the 8 us regulation bench, about 25 minutes. The bench lengths were cut to these values from it (regulation 8 us, load step 4.5 us, wake-up 3 us, quiescent 4 us), so that the whole sign-off run stays near 45 minutes on 8 cores. CI_TIME

## Layout of the project

| folder | contents |
|---|---|
| spice/ | one block a file, the top level (codra.spice, codra_core.spice), the controller's d_cosim wrapper and the wire loads |
| rtl/ | the controller (SystemVerilog) and its cosimulation wrapper |
| benches/ | plain ngspice decks, one a figure family |
| scripts/ | measurement of waveforms (Tcl), controller synthesis (Yosys Tcl), plots |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | tests of the measurement script and the controller testbench |
| doc/ | design review table, design failures, recorded runs |

## Tools

The project needs `signoff`, the sign-off command installed on the build machine, besides ngspice 45 with the IHP SG13G2 PDK under `$PDK_ROOT`, Icarus Verilog 13 (with libvvp for d_cosim), Yosys with read_slang, tclsh 8.6 and gnuplot (plots only). `signoff` judges every row of the specification from the benches; its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on signoff/pending, which lists each unmet row and each part not built yet with its reason.

## Running

The test command, which CI runs through `.ci/run`:

    make rtl test && signoff run signoff/codra.toml

`make` runs the main job, the regulation bench at the typical corner, and plots VOUT, the code and VLO to doc/img/regulation_typical.png. `make test` runs the controller testbench on the RTL and on the kit-cell netlist, and the tests of the measurement script. One bench at one corner runs with `signoff sim signoff/codra.toml BENCH --corner typical`.
