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

RESULTS_TABLE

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
