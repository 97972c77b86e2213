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
   |   16 WL drivers  -->  16 drawn columns of 16 bitcells                    |
   |                      per column: precharge+EQ, write driver,             |
   |                      trimmed StrongARM, SR output latch, DOUT driver     |
   +--------------------------------------------------------------------------+
                                         |
                                     DOUT[15:0]
```

## Results

These figures come from the whole run of `make test` by `.ci/run` on a clean clone of commit 052fe8d, with an empty HOME on 8 cores (50.3 minutes, user time 357 minutes, slowest run the ff_cold checkerboard at 1960 s, verdict SIGNOFF OPEN for `gemsift` with its four planted faults caught, SIGNOFF PASS for `column` with its planted fault caught). The sense amplifier is drawn in rows across the column since commit e9f19dc (32.52 um tall, P, Q and the tail under 10 fF of wire); the CI run of commit 05e41d3 (83.3 minutes, 581 minutes) gave the figures of the 72 um amplifier, which the design notes keep where they compare the two. Every transistor figure of the macro comes from the extracted drawn column (bitcells, precharge, write driver and sense amplifier, capacitance only) placed 16 times in a macro whose registers, control, decoder, replica and output latches are simulated from their schematics, and the calibration logic is co-simulated in the whole-macro runs. signoff's own output lines say that such a run's rows are met or measured "on the schematic", because the periphery in it is simulated from its schematic, while its data columns are the extracted drawn layout. The model rows come from the read model, fed by block runs at each corner (its lead and launch from a deck of the periphery alone) and set against one transistor read of that corner that feeds it nothing. The model also predicts the read time, 1.468, 2.387, 0.993, 1.851 and 1.902 ns at tt, ss_hot, ff_cold, sf_cold and fs_hot against 1.440, 2.327, 0.978, 1.805 and 1.865 ns in that slice read, and the spread of the differential over a die. The logic rows come from the logic's RTL in Icarus and from its routed layout with extracted wire. Offset rows have 12 fixed-seed samples a corner and one run without mismatch, and the read SNM 30 samples. The design notes give the cuts under "Verification inside 60 minutes".

| Row | Limit | tt | ss_hot | ff_cold | sf_cold | fs_hot | Status |
|---|---|---|---|---|---|---|---|
| Typical write and read, errors (bits) | 0 | 0 | | | | | met |
| Checkerboard and inverse, errors (bits) | 0 | 0 | 0 | 0 | 0 | 0 | met |
| Read time, CLK to DOUT (ns) | at most 2.5 | 1.46 | 2.36 | 1.00 | 1.84 | 1.90 | met |
| Read time, stretch (ns) | at most 1.8 | 1.46 | 2.36 | 1.00 | 1.84 | 1.90 | missed at ss_hot, sf_cold and fs_hot |
| Read SNM, mean − 3σ (mV) | at least 60 | 160.7 | 151.2 | 134.3 | 197.5 | 77.8 | met |
| Trimmed offset, worst sample (mV) | at most 8 | 3.9 | 3.4 | 4.6 | 4.6 | 4.1 | met |
| Trim range, shorter side, smallest (mV) | at least 45 (project) | 72.5 | 60.0 | 83.3 | 74.3 | 70.3 | met |
| Untrimmed offset (mV) | printed | −6.6 to 13.1 | −6.6 to 10.6 | −7.4 to 16.1 | −6.9 to 9.9 | −7.9 to 13.1 | printed |
| Offset with no mismatch, trim code 0 (mV) | −1 to 1 (project) | 6.4 | 5.4 | 7.1 | 5.6 | 5.9 | missed, pending |
| Offset learned with 16 equal cells (mV) | at most 8 (project) | | | | | 7.9 | met |
| Calibration cycles after reset | at most 32 | 19 | 19 | 19 | 19 | 19 | met |
| Average power (mW) | at most 1.2 | 0.98 | | | | | met |
| Bitline differential at SAE (mV) | 40 to 100 (project) | 67.4 to 83.4 | 62.2 to 75.3 | 68.9 to 89.4 | 51.9 to 65.1 | 69.0 to 86.6 | met |
| Trim codes against injected offsets (columns) | 0 (project) | 0 | | | | | met |
| Sign inverters off their own TRIM group (columns) | 0 (project) | 0 | | | | | met |
| SAE in a 300 ns write (mV) | at most 100 (project) | 0.15 | 1.5 | 0.16 | 0.13 | 0.29 | met |
| Read after a write, differential lost (mV) | at most 2 (project) | −9.3 | −6.2 | −13.2 | −9.4 | −9.0 | met |
| Replica against data bitline (%) | ±5 (project) | 1.5 | 7.4 | −4.6 | 1.6 | 1.1 | missed at ss_hot, pending (tool) |
| Data bitline load (fF) | printed | 21.4 | 21.6 | 21.2 | 21.5 | 21.5 | printed |
| Array standby leakage at 100 C, stretch (nA) | at most 300 | | | 4877 | | | missed |
| Model against transistors, model minus transistors (mV) | at most 15 | −0.5 | −0.8 | 0.0 | −1.3 | −0.1 | met |
| Differential at SAE from the model (mV) | at least 40 (project) | 69.7 | 62.8 | 73.0 | 52.0 | 72.8 | met |
| Calibration logic against the trim search, 208 columns, failures | 0 | 0 | | | | | met |
| Unknown logic outputs after 64 resets | 0 | 0 | | | | | met |
| Logic route violations | 0 | 0 | | | | | met |
| Logic setup slack, worst of slow and fast (ns) | at least 0 | 1.64 | | | | | met |
| Logic hold slack, worst of slow and fast (ns) | at least 0 | 0.105 | | | | | met |

The drawn column (`signoff/column.toml`) passes the kit's DRC, LVS and a capacitance-only extraction in the same run, and its extracted netlist reads a stored 0 at tt, ss_hot and ff_cold. Every unmet figure and unbuilt part stands in `signoff/pending`.

The datasheet (`doc/datasheet.rst`) gives the ports, the operation, the start-up, the calibration and these figures by corner, with the plots that `make plots` draws.

## Using it

| Command | What it does | Run time |
|---|---|---|
| `make` | Compiles the calibration logic for co-simulation (`build/rtl/`), draws the column and regenerates the netlists and decks that scripts type out, failing if they differ from the committed ones. | seconds |
| `make sim` | Runs the typical whole-macro bench at tt. | 26 minutes on one core |
| `make test` | Runs every check as CI does: the pytest tests, the own LU.b and wide-metal rule script on the drawn column, then `signoff run` on each configuration in `signoff/`, then prints the pending list. | 50 minutes on 8 cores (commit 052fe8d); 63 to 83 before |
| `make layout` | Draws the data column into `build/gds/`. | under a second |
| `make rules` | Draws the column and measures LU.b and the wide-metal spacing on it. | about 2.5 s |
| `make crossings` | Runs each block's shortest bench at the crossings of the ranges, outside CI. | not timed |
| `make offset-yield` | Runs the trim search on 100 samples at ss_hot and ff_cold, and once at each without mismatch, outside CI. It exits with an error while the offset with no mismatch misses its 1 mV row, after printing every figure. | 46 minutes on 8 cores (commit 96a1b2b); 40 to 75 before |
| `make offset-steps` | Measures the local trim steps about each final code and across the 7-to-8 carry on CI's 12 samples at tt and ff_cold, outside CI. | 39 minutes with two runs at once |
| `make model-spread` | Runs the read model at sf_cold with 30 mismatch copies in its die spread, to hold its spread against the slice's 30 samples, outside CI. | about 10 minutes |
| `make periphery` | Runs the slice at sf_cold over 30 mismatch samples, with a 40 % clock duty at ss_hot, and through power-up with no clock at ff_cold, outside CI. | not timed |

`make sim` took 26 minutes on one core when a clean clone of the released project was tried with an empty HOME before this change (the commit of that trial was not recorded), and gave 0 errors, a read time of 1.494 ns and 1.055 mW at tt (extracted column, periphery from its schematic). It prints nothing until the run ends, so leave it running. In the CI run of commit b31ed98 the `typical` bench alone took 872 s (14.5 minutes) and gave 0 errors, 1.496 ns and 1.055 mW, the read time 2 ps longer with the 200 ps step limit. `make test` took 62.9 minutes on 8 cores in the CI run of commit d91c021 and 83.3 minutes in that of commit 05e41d3, whose benches ran 30 to 55 % slower on the same cores. With the amplifier drawn in rows it took 50.3 minutes in the CI run of commit 052fe8d, whose `typical` bench took 679 s. The model bench at sf_cold with 30 copies, as `make model-spread` runs it, took 614 s with five model runs on the 8 cores (commit ca9e230). The offset-yield samples took 99 to 182 s each, eight at once, in the run of commit df5832f, which puts the 200 samples at 40 to 75 minutes. `make layout` and `make rules` were timed by hand on the working tree of this README's commit, and `make` from its steps run one by one there. `make offset-steps` took 38.9 minutes with `STEPS_JOBS=2` on commit 2aa9863, 155 to 238 s a sample. No run time has been recorded for `make crossings` or `make periphery`.

`signoff sim` empties a run folder and writes each bench and corner into it as `spec/BENCH/CORNER/`, with the deck as run (`run.sp`), the ngspice log (`run.log`) and the output of the bench's measure script (`post.log`). The folder is `build/signoff/gemsift.sim.BENCH/` unless you give `--out`. The whole-macro benches also leave their waveforms there as a text table, `macro.txt`, with a time column and CLK, RST_N, READY, DOUT, SAE, PCH_B, the bitlines, the word lines and the supply current. The figures are printed at the end of the run and kept in `spec/table.md` and `spec/values.csv`. `make sim` therefore leaves its waveforms in `build/signoff/gemsift.sim.typical/spec/typical/tt/macro.txt`. `signoff run` keeps its verdict and figures in `build/signoff/NAME/report.json`, and the targets outside CI write under `build/work/`.

The project needs these tools on the path: ngspice 45 with XSPICE, Icarus Verilog 13, Yosys and OpenROAD with the kit's stock OpenROAD flow under `$FLOW_HOME`, Python 3 with numpy and the klayout module, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the project's tested sign-off command. `ivlng` is not a command. It is ngspice's Icarus bridge library, which the co-simulation device `d_cosim` loads from ngspice's own library folder (here `/usr/local/lib/ngspice/ivlng.so`, with `ivlng.vpi` beside it). These Python packages are needed by some targets only:

| Package | Needed by |
|---|---|
| scipy | `make test` (the read model, in the `model` bench and its tests) |
| pytest | `make test` and `make pytest` |
| matplotlib | `make plots`, and `make test` through the tests of the plot script |

`signoff run` judges every row of the specification on the simulations it runs, and only its last line SIGNOFF PASS means signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, which lists every unmet figure and every part not built yet. No package was substituted.

## Layout of the repository

| Folder | Contents |
|---|---|
| `circuits/` | One block a file, hand-written SPICE. `column.sp` and `macro.sp` are typed out by `gen_levels.py`. |
| `benches/` | ngspice decks and the command bench of the trim search. The whole-macro decks and the co-simulation subcircuit are typed out by the `gen_*.py` scripts beside them. |
| `layout/` | The column layout scripts and the own rule script. |
| `crossings/` | The configuration of the crossings, run by `make crossings` outside CI. |
| `periphery/` | The configuration of the periphery cases, run by `make periphery` outside CI. |
| `rtl/` | The calibration logic and its co-simulation wrapper. |
| `signoff/` | The configuration, the locked limits and the pending list. |
| `tests/` | pytest tests of the measurement scripts and the planted faults. |
| `doc/` | Design review table and design notes. |
