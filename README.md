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
signoff/fatrill.toml` as run by `bash .ci/run` in a clean clone of commit
29fb49c on 2026-12-21, on the schematic (no block is drawn yet). The whole CI
run took 8.9 minutes on 8 cores. Rows that are missed stand in
`signoff/pending` with their reason; the corners, the mismatch spread, the
model, the lock detector's own benches and the layout come next.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Locks from enable at 1.2 GHz, typical corner | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| Locks from enable at 1.2 GHz | at least 1 | 0 |  | ss_cold | 0 | 1 | missed on the schematic |
| Locks from enable at 1.14 and 1.26 GHz, with the corner's coarse code | at least 1 | 0 |  | ss_cold fref=1140000000.0 | 0 | 1 | missed on the schematic |
| Ready after enable | at most 150 |  | ns |  |  |  | not measured |
| Phase error after ready, from its final value | at most 30 |  | ps |  |  |  | not measured |
| Static phase error from quadrature, untrimmed | at least -15, at most 15 | -46.193 | ps | ss_cold | -46.193 | 25.928 | missed on the schematic |
| Static phase error from quadrature at 1.14 and 1.26 GHz, untrimmed | at least -15, at most 15 | 88.016 | ps | ss_cold fref=1140000000.0 | -26.986 | 88.016 | missed on the schematic |
| Output swing, peak-to-peak differential, 100 fF per side | at least 300 | 231.14 | mV | ss_cold | 231.14 | 1119.5 | missed on the schematic |
| Supply power, locked | at most 18 | 11.341 | mW | tt | 11.341 | 11.341 | met on the schematic |
| Output TIE against the input for 80 ns after ready, 30 mV 25 MHz supply ripple | at most 20 |  | ps |  |  |  | not measured |
| Supply current powered down, bench clock held | at most 5 | 1.0152 | uA | ff_hot | 1.0152 | 1.0152 | met on the schematic |
| Output phase overshoot after an input phase step, locked | at most 25 | 690.49 | % | ss_cold | 18.903 | 690.49 | missed on the schematic |
| Reference start-up, after enable and after a supply ramp | at most 50 | 28.581 | ns | ss_cold | 18.3 | 28.581 | met on the schematic |
| Reference current after start-up, clear of the zero state | at least 5 | 8.7158 | uA | ss_cold | 8.7158 | 37.194 | met on the schematic |
| Ready after enable, every mismatch sample | at most 150 | 93.061 | ns | tt sample 2 | 83.041 | 93.061 | met on the schematic |
| Static phase error under mismatch, mean and three sigma, untrimmed | at least -15, at most 15 | 84.768 | ps | tt, 3sigma of 16 samples | -74.102 | 84.768 | missed on the schematic (stretch) |
| Model wake-to-lock time against the transistors | at most 25 |  | % |  |  |  | not measured |
| Lock detector bench, failed checks | at most 0 |  |  |  |  |  | not measured |
| Lock detector reset test, unknown outputs | at most 0 |  |  |  |  |  | not measured |
| Lock detector routed, violations | at most 0 |  |  |  |  |  | not measured |
| Lock detector setup slack, slow corner, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Lock detector hold slack, fast corner, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| lock_ind returns high 12 to 20 ns after one bad sample | at least 12, at most 20 | 18.845 | ns | ss_cold | 14.223 | 18.845 | met on the schematic |
| No ready while the shaped input is stuck high and the VCO runs | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| No ready while the shaped input is stuck low and the VCO runs | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |

## 3. Getting Started

Two commands do all the set-up and the work. The first runs the main job, the
wake bench at the typical corner (`signoff sim signoff/fatrill.toml wake
--corner tt`, about two minutes). The second installs the Python packages and
runs every test and sign-off, as CI does.

```
make wake
bash .ci/run
```

`make test` runs the unit tests and then `signoff run` whole on each
configuration in `signoff/`, and `make pending` prints the open items.

## 4. Tools

The project needs the tools below on the path.

| Tool | Used for |
|---|---|
| `signoff` | sign-off of every configuration in `signoff/`; its last line is the verdict, and only SIGNOFF PASS is signed off |
| ngspice 45 with XSPICE d_cosim | every bench |
| Icarus Verilog 13 | the lock detector under d_cosim |
| Python 3 with NumPy and pytest | the edge script `benches/edges.py` and its tests |
| SKY130 PDK in `$PDK_ROOT` | device models |

## 5. Contents

The repository holds the items below.

| Path | Contents |
|---|---|
| `cells/` | one subcircuit per block, `xor_pd.spice` and `fatrill.spice` as parent levels |
| `rtl/` | `lockdet.sv` and its d_cosim wrapper |
| `benches/` | the loop decks (`wake`, `ripple`, `sleep`), the bias bench, `vco_core.sp`, block benches under `blocks/`, `edges.py` and `ring_cap.py` |
| `signoff/` | configurations, the copies of the locked limits, and `pending` |
| `crossings/` | the corner crossings, run by `make crossings` outside CI |
| `tests/` | unit tests of the measurement scripts, their inputs in `cases/`, and planted faults in `faults/` |
| `doc/` | design review, design notes, and the loop and code tables |
