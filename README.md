# kitdcsynth

kitdcsynth is a fractional-N all-digital PLL on IHP SG13G2 that makes 720 to
960 MHz from a 50 MHz reference at 1.2 V, from -40 to 125 °C, as the clock
generator of a system on chip. A three-stage ring DCO is tuned by a MIM band
bank and a binary MOS fine bank. A pseudo-differential inverter-chain TDC,
sampled by sense-amplifier flip-flops on the reference edge, measures where the
DCO's rising and falling edges sit, and its output is normalised to the DCO
period measured from the spacing of those edges. A 5-bit TSPC counter counts
DCO cycles. SystemVerilog logic clocked by the retimed reference forms the phase
error, filters it and sets the DCO codes. Every analog block is hand-written
SPICE on the kit's devices.

```
 fref ─► ref_buffer ─ fref_b ─┬──────────────► tdc ── q[39:0] ─────────┐
                              │                 ▲ ckv_tdc              │
                              └─► retimer ─ ckr ─────────────┐         ▼
                                    ▲ ckv_cnt                └──► pll_logic ──► lock, error
 en ─► bias ─ vbp ─► dco ─ ckv_cnt ─┴─► counter ── cnt[4:0] ─────►  (on ckr)  ◄─► registers
                      ▲  └ ckv_out ─► out_buffer ─► clk_out            │
                      └──────────────── band[4:0], fine[7:0] ──────────┘
```

## 1 Results

The table below gives each figure of the specification with the run that made
it. A row marked pending is listed with its reason in `signoff/pending`.

RESULTS_TABLE

## 2 Getting started

The project needs the sign-off command `signoff`, which is installed on the
design machine and is the project's sign-off: only a run whose last line is
`SIGNOFF PASS` is signed off. It also uses ngspice 45 with XSPICE and d_cosim,
OpenVAF, Verilator, Icarus Verilog, Yosys and the IHP SG13G2 kit under
`$PDK_ROOT`. Python packages (numpy, scipy, matplotlib, pytest) are installed
by `.ci/run`.

On a fresh machine two commands do all the set-up and the first checks:

```
make loop CORNER=tt     # builds the models, prints lock, spur and power from the closed loop
make test               # the test command: measurement and logic tests
```

The other targets are listed below.

| Target | What it does |
|---|---|
| `make build` | Compiles the Verilog-A DCO with OpenVAF and the logic with Verilator for d_cosim |
| `make loop CORNER=ss` | Fits the blocks at the corner, runs the settling loop and the transistor loop, prints lock, spur and power |
| `make dco` | Prints band coverage (`dco_tuning` bench) |
| `make tdc` | Prints TDC step and span (`tdc_transfer` bench) |
| `make sizing` | Rebuilds the gm/ID and delay tables in `sizing/` |
| `make signoff` | Runs `signoff run` on every configuration and prints `signoff/pending` |
| `make model`, `make budget`, `make layout`, `make datasheet` | Not built yet, listed in `signoff/pending` |

## 3 Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | One SPICE subcircuit for each analog block, and `pll_analog.spice`, which joins them |
| `benches/` | ngspice decks of the block benches |
| `rtl/`, `tb/` | The logic in SystemVerilog and its directed testbenches |
| `model/` | The behavioural loop (Verilog-A DCO, XSPICE TDC, counter and retimer), the cosimulation and the loop bench script |
| `measure/`, `tests/` | Measurement code and its tests |
| `sizing/` | gm/ID and delay tables from ngspice sweeps, and their generator |
| `signoff/` | The sign-off configuration, the locked limits and the pending list |
| `doc/` | Design notes, the review table and the datasheet |
