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

These figures come from the last whole run of `make test`, a clean clone of commit 3ddf34e run by `.ci/run` with an empty HOME on 8 cores (45.7 minutes, verdict SIGNOFF OPEN). Every figure is from the schematic (no layout is drawn yet) with estimated wire loads, and the calibration logic is co-simulated in the whole-macro runs.

| Row | Limit | tt | ss_hot | ff_cold | sf_cold | fs_hot | Status |
|---|---|---|---|---|---|---|---|
| Typical write and read, errors (bits) | 0 | 0 | | | | | met |
| Checkerboard and inverse, errors (bits) | 0 | 0 | 0 | 0 | 0 | 0 | met |
| Read time, CLK to DOUT (ns) | at most 2.5 | 1.31 | 2.12 | 0.89 | 1.65 | 1.70 | met |
| Read time, stretch (ns) | at most 1.8 | 1.31 | 2.12 | 0.89 | 1.65 | 1.70 | missed at ss_hot |
| Read SNM, mean − 3σ of 30 samples (mV) | at least 60 | 160.4 | 150.7 | 134.7 | 196.2 | 77.7 | met |
| Trimmed offset, worst of 12 samples (mV) | at most 8 | 4.4 | 2.9 | 6.9 | 3.6 | 4.9 | met |
| Untrimmed offset, 12 samples (mV) | printed | −20.9 to 20.9 | −18.6 to 17.4 | −26.4 to 27.9 | −16.9 to 15.9 | −22.6 to 21.9 | printed |
| Calibration cycles after reset | at most 32 | 19 | 19 | 19 | 19 | 19 | met |
| Average power, alternating reads and writes (mW) | at most 1.2 | 0.81 | | | | | met |
| Bitline differential at SAE, smallest (mV) | at least 40 (project) | 69.1 | 64.8 | 80.0 | 51.2 | 74.1 | met |
| Bitline differential at SAE, largest (mV) | at most 100 (project) | 77.0 | 73.9 | 88.4 | 58.3 | 84.0 | met |
| PCH_B in idle cycles, highest (mV) | at most 100 (project) | 0.63 | 0.53 | 0.81 | 0.64 | 0.53 | met |
| Array standby leakage at 100 C, stretch (nA) | at most 300 | | | 4885 | | | missed |
| Model against transistors (mV) | at most 15 | | | | | | not built |
| Calibration logic bench, reset test, route and slack | | | | | | | not built |

The largest pulse on an unselected word line in the checkerboard is 2.4 to 4.8 mV over the corners. The trim step is 3.1 to 4.0 mV at tt and 2.0 to 2.5 mV at ss_hot. Every unmet figure and unbuilt part stands in `signoff/pending`.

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
