# Fatrill

Fatrill is a 1.2 GHz clock-cleanup PLL hard macro in SKY130 for a
digitally controlled buck converter. It squares up a clock that arrives over a
long, noisy line, locks a fully differential CML loop to it in quadrature, and
hands a clean differential clock to a delay-line DPWM. It powers down between
bursts and raises `ready` once the loop holds lock. The loop follows Razavi and
Sung, "A 6GHz 60mW BiCMOS Phase-Locked Loop with 2V Supply" (ISSCC, paper
TA 6.4), rebuilt in CMOS: a pulse shaper, a symmetric XOR phase detector with a
lead-lag filter, a single-stage error amplifier and an edge-combining ring VCO
whose output period is two stage delays.

The datasheet, `doc/datasheet.rst`, gives the pins, operating conditions,
electrical characteristics from the last CI run, the timing of `ready`, the
coarse codes, the crossings, the mismatch results and the open items.

## 1. Block Diagram

Every analog block is a hand-written SPICE subcircuit under `cells/`, and
`cells/fatrill.spice` connects them. The lock detector is SystemVerilog and
runs under ngspice's d_cosim with Icarus in the loop benches.

```
            +---------+ ref  +--------+ pd  +-----------+ vc  +----------+ vco  +------------+
 clk_in --->| shaper  |--+-->| xor_pd |---->| error_amp |---->| vco_core |--+-->| out_buffer |---> out_p, out_n
            +---------+  |   +--------+     +-----------+     +----------+  |   +------------+
                         |        ^ vco                                     |
                         |        +-----------------------------------------+
                         |   +------------+ q, f +------------+ lock_ind +---------+
                         +-->| lock_latch |----->| level_conv |--------->| lockdet |---> ready
                             +------------+      +------------+          +---------+
                                   ^ vco                                      ^ clk_bench
  bias: constant-gm core and a replica loop that sets every CML swing to vdd/3; en gates it and every tail
```

The macro has the ports below.

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V, -40 to 85 C |
| clk_in | input | single-ended clock, 1.14 to 1.26 GHz, 0.6 V peak-to-peak up to rail to rail, AC-coupled inside |
| en | input | high runs the loop, low powers it down |
| coarse1, coarse0 | input | VCO range code, chosen per part; a higher code runs faster |
| clk_bench | input | 100 MHz CMOS clock of the lock detector |
| out_p, out_n | output | CML clock into 100 fF per side |
| ready | output | high once the loop holds lock |

## 2. Results

The table below is `build/signoff/fatrill/spec/table.md` of `signoff run
signoff/fatrill.toml`, as run by `bash .ci/run` in a clean clone of commit
d02e5a2 on 2026-12-23 (10.3 minutes on 8 cores, exit 0). The VCO core, the
detector halves and the output buffer are simulated from their merged
extractions, the other blocks from their schematics; signoff marks each row
"on the schematic" because some blocks of its bench are not drawn. The
model row compares the Verilator model with a transistor wake, and the
lock detector's rows come from its RTL in Icarus and its routed netlist.
Every locked row is met at tt, ss_cold and ff_hot, and the only miss is
the stretch row for the static error under mismatch, which gates nothing.
The loop benches run at a 1.2 GHz input unless a row names another, so the
ripple row's 17.1 ps is at 1.2 GHz; at 1.26 GHz the TIE exceeds 20 ps at
ss_cold (24.7 ps, from the run named in section 13 of the datasheet).
`signoff run signoff/fatrill.toml` and `signoff run signoff/vco_core.toml`
both ended SIGNOFF PASS in the same run. The items still open outside the
sign-off rows (the corner crossings, the drawn bias cell and lock latch in
the loop, and the stretch row) stand in `signoff/pending` with their
attempts and best figures, and in section 15 of the datasheet.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Locks from enable at 1.2 GHz, typical corner | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| Locks from enable at 1.2 GHz | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| Locks from enable at 1.14 and 1.26 GHz, with the corner's coarse code | at least 1 | 1 |  | tt fref=1140000000.0 | 1 | 1 | met on the schematic |
| Ready after enable | at most 150 | 83.041 | ns | tt | 73.041 | 83.041 | met on the schematic |
| Phase error after ready, from its final value | at most 30 | 1.3922 | ps | ss_cold | 0.13478 | 1.3922 | met on the schematic |
| Static phase error from quadrature, untrimmed | at least -15, at most 15 | 4.8343 | ps | ff_hot | 1.7928 | 4.8343 | met on the schematic |
| Static phase error from quadrature at 1.14 and 1.26 GHz, untrimmed | at least -15, at most 15 | 7.3359 | ps | ff_hot fref=1260000000.0 | -2.0474 | 7.3359 | met on the schematic |
| Output swing, peak-to-peak differential, 100 fF per side | at least 300 | 581.5 | mV | ss_cold | 581.5 | 742.41 | met on the schematic |
| Supply power, locked | at most 18 | 12.734 | mW | tt | 12.734 | 12.734 | met on the schematic |
| Output TIE against the input for 80 ns after ready, 30 mV 25 MHz supply ripple | at most 20 | 17.125 | ps | ss_cold | 11.083 | 17.125 | met on the schematic |
| Supply current powered down, bench clock held | at most 5 | 3.5174 | uA | ff_hot | 3.5174 | 3.5174 | met on the schematic |
| Output phase overshoot after an input phase step, locked | at most 25 | 13.937 | % | ff_hot | 12.187 | 13.937 | met on the schematic |
| Reference start-up, after enable and after a supply ramp | at most 50 | 37.96 | ns | ss_cold | 30.86 | 37.96 | met on the schematic |
| Reference current after start-up, clear of the zero state | at least 5 | 16.557 | uA | ss_cold | 16.557 | 24.772 | met on the schematic |
| Phase margin of the swing-control loop that sets the tail bias | at least 45 | 55.137 | deg | ff_hot | 55.137 | 63.915 | met on the schematic |
| Phase margin of the shaper's duty loop | at least 45 | 52.844 | deg | ss_cold | 52.844 | 60.738 | met on the schematic |
| Ready after enable, every mismatch sample | at most 150 | 123.04 | ns | tt sample 9 | 83.041 | 123.04 | met on the schematic |
| Static phase error under mismatch, mean and three sigma, untrimmed | at least -15, at most 15 | 55.073 | ps | tt, 3sigma of 16 samples | -47.763 | 55.073 | missed on the schematic (stretch) |
| Model wake-to-lock time against the transistors | at most 25 | 3.3914 | % | ff_hot | 0.061907 | 3.3914 | met on the schematic |
| Lock detector bench, failed checks | at most 0 | 0 |  | tt | 0 | 0 | met |
| Lock detector reset test, unknown outputs | at most 0 | 0 |  | tt | 0 | 0 | met |
| Lock detector routed, violations | at most 0 | 0 |  | tt | 0 | 0 | met |
| Lock detector setup slack, slow corner, 5% derate | at least 0 | 6.0254 | ns | tt | 6.0254 | 6.0254 | met |
| Lock detector hold slack, fast corner, 5% derate | at least 0 | 0.1471 | ns | tt | 0.1471 | 0.1471 | met |
| lock_ind returns high 12 to 20 ns after one bad sample | at least 12, at most 20 | 17.812 | ns | ss_cold | 14.762 | 17.812 | met on the schematic |
| No ready while the shaped input is stuck high and the VCO runs | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| No ready while the shaped input is stuck low and the VCO runs | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Largest voltage across two terminals of an input-path device, powered down, rail-to-rail input | at most 1.98 | 1.9267 | V | ff_hot | 1.5275 | 1.9267 | met on the schematic |
| Largest voltage across two terminals of an input-path device, through wake, rail-to-rail input | at most 1.98 | 1.9268 | V | ff_hot full=1 | 1.5276 | 1.9268 | met on the schematic |
| Lowest control common mode of the VCO from enable to the input step | at least 1 | 1.1117 | V | ss_cold | 1.1117 | 1.3334 | met on the schematic |
| Shaped duty error from 50 %, input duty 45 to 55 %, 0.6 V and rail-to-rail inputs | at most 0.5 | 0.4764 | % | ss_cold duty=45 full=1 probe=0 | 0.012 | 0.4764 | met on the schematic |
| lock_ind stays low while the VCO is stopped and the shaped input runs | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| One bad sample after ready clears ready | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| Lead-lag filter zero near 8 MHz, so the slow tail fades before ready | at least 5, at most 13 | 6.655 | MHz | ss_cold | 6.655 | 10.176 | met on the schematic |

The drawn cells' own configuration (`signoff/vco_core.toml`) holds the VCO
core, the bias cell, the detector half, the lock latch and the output
buffer, each drawn by its script under `layout/`. In the same CI run their
DRC in Magic and KLayout, LVS and extraction passed, and its rows read as
below.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Spread of consecutive output periods over a ring cycle, extracted | at most 5 | 3.97 | ps | ss_cold | 3.03 | 3.97 | met |
| Wiring capacitance of the six ring outputs, largest over smallest, extracted | at most 2 | 0.84759 | % | tt | 0.84759 | 0.84759 | met |

The loop benches simulate the core, the detector halves and the output
buffer from their extractions, with parallel fingers merged by
`layout/merge_fingers.py`; the bias cell and the lock latch are still
simulated from their schematics (`signoff/pending`, design notes 10.5 and
11.6). The loop and code tables and the mismatch study are in doc/loop.rst,
the corner crossings in doc/crossings.rst, the model's records in
doc/model.rst and the lock detector in doc/lockdet.rst.

## 3. Getting Started

Two commands do all the set-up and the work. The first runs the main job, the
wake bench at the typical corner (`signoff sim signoff/fatrill.toml wake
--corner tt`, about ten minutes of CPU for its three input frequencies on the
drawn core). The second installs the Python packages and runs every test and
sign-off, as CI does.

```
make wake
bash .ci/run
```

`make test` draws the cells (`make gds`), extracts and merges them (`make
extracted`), builds the lock detector for Icarus (`make rtl`) and the loop's
real-number model in Verilator (`make model`), runs the unit tests and then
`signoff run` whole on each configuration in `signoff/` at once, and `make
pending` prints the open items. Outside CI, `make crossings` runs the corner
crossings (doc/crossings.rst), `make model-sweeps` runs the model's long
sweeps (doc/model.rst), `make lockdet-flow` takes the lock detector through
the OpenROAD flow by itself, `make datasheet RUN=... RUN_LABEL=...` remakes
the datasheet's tables and plots from a sign-off run, and `make plot`
redraws the layout picture.

## 4. Tools

The project needs the tools below on the path.

| Tool | Used for |
|---|---|
| `signoff` | sign-off of every configuration in `signoff/`; its last line is the verdict, and only SIGNOFF PASS is signed off |
| ngspice 45 with XSPICE d_cosim | every bench |
| Icarus Verilog 13 | the lock detector under d_cosim, its bench and its reset test |
| Verilator 5 | the loop's real-number model |
| Yosys, OpenROAD and OpenROAD-flow-scripts in `$FLOW_HOME` | the lock detector's sky130hd flow |
| Python 3 with NumPy, matplotlib and pytest | the measurement scripts, the model's extraction, the datasheet's tables and plots, and their tests |
| KLayout's Python module (`klayout` from PyPI) | the layout scripts under `layout/` |
| Magic and Netgen | DRC, LVS and extraction of the drawn cells, run by `signoff` |
| SKY130 PDK in `$PDK_ROOT` | device models |

## 5. Contents

The repository holds the items below.

| Path | Contents |
|---|---|
| `cells/` | one subcircuit per block, `xor_pd.spice` and `fatrill.spice` as parent levels |
| `layout/` | one layout script per drawn cell, their shared primitives (`devices.py`), the finger-merging script and the picture script |
| `rtl/` | `lockdet.sv` and its d_cosim wrapper |
| `model/` | the loop's real-number model, its Verilator top, the parameter extraction and the sweeps |
| `flow/` | the lock detector's OpenROAD flow script, constraints, timing script and report reader, and the generated leakage include |
| `benches/` | the loop decks (`wake`, `ripple`, `sleep`), the bias bench, `vco_core.sp`, block benches under `blocks/`, the model bench (`model.py`, decks under `model/`), the lock detector's benches under `lockdet/`, `edges.py` and `ring_cap.py` |
| `signoff/` | configurations, the copies of the locked limits, and `pending` |
| `crossings/` | the corner crossings, run by `make crossings` outside CI |
| `tests/` | unit tests of the measurement scripts, their inputs in `cases/`, and planted faults in `faults/` |
| `doc/` | the datasheet with its generated tables, plots and their scripts, the design review, design notes, the loop and code tables, the crossings, the model's records and the lock detector |
