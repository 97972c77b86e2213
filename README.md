# Gemsift

Gemsift is a 16-word by 16-bit single-port 6T SRAM macro on IHP SG13G2 (sg13_lv devices, 1.08 to 1.32 V, 0 to 100 C) for the register and scratch memories of an accelerator tile. A read is self-timed by a replica bitline, and each column's StrongARM sense amplifier carries a 5-bit sign-magnitude trim. A SystemVerilog state machine sets the trims at start-up by a successive-approximation search on released, equalized bitlines, so sense enable can fire at about 60 mV of bitline differential.

```
            CLK RST_N EN WE ADDR[3:0] DIN[15:0]                      READY
              |    |   |  |     |        |                             ^
              |    v   |  |     |        |                             |
              |  +-----+--+-----+--------+------- calibration FSM ----+  (SystemVerilog)
              |  |   CAL, TRIM[79:0]  <-----  samples DOUT[15:0]      |
              v  v                                                     |
   +--------------------------------------------------------------------------+
   | input registers -> control (cycle latch, WL_EN, PCH_B, EQ_B, RWL, WDEN)  |
   |        |                   |                                             |
   |   row decoder        replica column (16 fixed cells) -> trip -> SAE      |
   |   16 WL drivers  -->  16 x 16 bitcell array with wire loads              |
   |                      per column: precharge+EQ, write driver,             |
   |                      trimmed StrongARM, SR output latch, DOUT driver     |
   +--------------------------------------------------------------------------+
                                         |
                                     DOUT[15:0]
```

## Results

RESULTS_TABLE

## Using it

| Command | What it does |
|---|---|
| `make sim` | Runs the typical whole-macro bench at tt. |
| `make test` | Runs every check as CI does: the pytest tests, then `signoff run` on each configuration in `signoff/`, then prints the pending list. |

`make` compiles the calibration logic for co-simulation (`build/rtl/`) and regenerates the netlists and decks that scripts type out, failing if they differ from the committed ones.

The project needs these tools on the path: ngspice 45 with XSPICE and the Icarus bridge (`ivlng`), Icarus Verilog, Python 3 with numpy, scipy and pytest, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the project's tested sign-off command. `signoff run` judges every row of the specification on the simulations it runs, and only its last line SIGNOFF PASS means signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, which lists every unmet figure and every part not built yet. No package was substituted.

## Layout of the repository

| Folder | Contents |
|---|---|
| `circuits/` | One block a file, hand-written SPICE. `column.sp` and `macro.sp` are typed out by `gen_levels.py`. |
| `benches/` | ngspice decks and the command bench of the trim search. The whole-macro decks and the co-simulation subcircuit are typed out by the `gen_*.py` scripts beside them. |
| `rtl/` | The calibration logic and its co-simulation wrapper. |
| `signoff/` | The configuration, the locked limits and the pending list. |
| `tests/` | pytest tests of the measurement scripts and the planted faults. |
| `doc/` | Design review table and design notes. |
