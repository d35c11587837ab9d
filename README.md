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
  bias: constant-gm reference with start-up; en gates it and every tail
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

The table is `spec/table.md` of the run `signoff run signoff/fatrill.toml`
named below, on the schematic (no block is drawn yet). Rows that are missed
stand in `signoff/pending` with their reason.

RESULTS_TABLE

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
| `benches/` | the loop decks (`wake`, `ripple`, `sleep`), the reference bench, `vco_core.sp`, block benches under `blocks/`, and `edges.py` |
| `signoff/` | configurations, the copies of the locked limits, and `pending` |
| `tests/` | unit tests of the edge script |
| `doc/` | design review and design notes |
