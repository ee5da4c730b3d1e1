# Review table

Each finding of the design review of the plan ("Design review of the plan (architecture.md), one round") and the
test or run that holds it in this repository, or the step of the plan's order of work (architecture, section 11)
that will. A finding whose holder is a later step has a row on `signoff/pending`.

Rust tests run by `cargo test` (in `make test`); Python tests by `pytest tests` (in `make test`); runs by
`signoff run signoff/arrays.toml` (in `make` and `make test`).

| id | finding, short | held here by | still open |
|---|---|---|---|
| R1 | a stack's netlist and layout disagreed on inner nodes | `tests/netlist.rs`: `stack_units_are_chains_with_inner_nets`, `stack_inner_nets_are_not_ports`; `tests/build.rs`: `a_unit_is_one_diffusion_with_gates_of_the_spec_w_and_l` (a stack = 2 unit is one diffusion with 2 gates) | arrays LVS of a stack = 2, 1:2 array: step 2b, `spotmatch:arrays:stack12` |
| R2 | the ring check merged tap with metal | nothing yet | the ring check and its tests: step 2a, `spotmatch:checks:ring` |
| R3 | a double ring had one net | `tests/spec.rs`: `double_guard_without_outer_refused`, `outer_without_double_guard_refused`, `double_guard_with_outer_accepted_and_outer_is_a_port` | the ring check per ring and a signed-off double-ring array: step 2b, `spotmatch:arrays:double_ring` |
| R4 | compiler faults listed where no check can catch them; a fault's build nested sign-offs | `make views` builds every view and runs no sign-off (Makefile) | the faults in `signoff/arrays.toml`: step 2a, `spotmatch:faults:*` |
| R5 | faults ran on stale views | `make views` rebuilds spotmatch when `src/*.rs`, `Cargo.toml` or `Cargo.lock` change, and every array from `arrays/*.toml` (Makefile) | `--only faults` on both configurations: steps 2a and 5 |
| R6 | xschem's default netlist lacks the top `.subckt` | nothing yet | the netlist test `.subckt vref vdd vss vref`: step 4, `spotmatch:vref:schematic` |
| R7 | the top level placed stale arrays | `make views` empties `build/arrays` before spotmatch runs (Makefile) | `layout/vref_map.toml`, startup_removed caught by spec:startup: step 5, `spotmatch:vref:layout` |
| R8 | CI with an empty HOME found no Rust toolchain | `.ci/run` sets RUSTUP_HOME and its own CARGO_HOME; `rust-toolchain.toml` pins 1.95.0. Run: `.ci/run` on a clean clone, empty HOME, `taskset -c 0,1` (see "Runs" below) | none |
| R9 | the alive guard's current bound rejected the live cold corner | the mirror bench's guard: `tests/test_mirror_bench.py`: `test_alive_guard_vg` (0.19/0.21 V, 2.49/2.51 V), `test_alive_guard_ima` (0.9 % and 1.1 % off 1 nA) | the reference's benches guarded at 5 pA, tested at 0.9x and 1.1x, with the analysis table: steps 3 and 4 |
| R10 | start-up tau at ss, -20 C | nothing yet | the analysis's tau table: step 3, `spotmatch:analysis` |
| R11 | untrimmed TC at every corner | nothing yet | the analysis's per-corner TC table: step 3 |
| R12 | headroom at 2.5 V | nothing yet | the analysis's headroom table: step 3 |
| R13 | `m` = count does not average mismatch | `tests/netlist.rs`: `a_4_unit_device_gives_4_lines_of_m_1`; run: row `ratio_d_mismatch` of `signoff/arrays.toml` after extraction, sigma/mean of I_MD / (4 I_MA) at most 1.25 x Pelgrom's prediction (benches/README.md gives the arithmetic) | none |

## Second review of the plan

Cases filed from a second reading of the plan and the specification. Each case below held for the plan.

### Case 1: no output load is defined or simulated

- The plan's benches leave `vref` open, and neither the specification nor the plan states a permitted load.
- Hand estimate (no simulation; the reference is not built): at ss, -20 C the block draws about 0.13 nA in all
  (architecture, section 9). A load C charged to VREF = 0.63 V by the output branch current I_out takes
  t = C x 0.63 V / I_out. With all 0.13 nA into 10 pF: 48 ms, past the 20 ms of the startup row. With I_out = 40 pA
  (4 x I_BIAS at about 10 pA) and 1 pF: 16 ms, before settling to 1 %.
- A DC load current of a few pA is a large share of a branch current of about 10 pA at the cold, slow corner and
  moves VREF.
- Rule for the reference's description (step 4): the specification's table gains a stated maximum load, C_load in
  pF and DC I_load in pA, set by the analysis (step 3) from the output branch current at ss, -20 C; every vref bench
  runs unloaded and at that load; the startup row holds at that load. The datasheet states the load.
- Open: `spotmatch:vref:load` on `signoff/pending`. The reference is not built, so no simulation was run for it.

## Listed misses

Cases written as tests that fail, kept as listed misses (they do not fail CI; each has a row on `signoff/pending`):

| test | what it shows | row |
|---|---|---|
| `tests/test_mirror_bench.py::test_g_to_output_leak_is_flagged` (xfail, strict) | the mirror bench holds each output at v(g), so a leak between g and an output carries 0 A and changes no figure: a 1 MOhm leak from g to o2 gives ratio_err_pct of about 1e-12 % | `spotmatch:benches:mirror1234:g_to_output_leak` |

## Runs

Each run named here is from the repository's root.

1. `.ci/run` on a clean clone, `HOME` an empty folder, `RUSTUP_HOME` the machine's rustup folder, under `taskset -c 0,1`:
   green on 2026-12-24 (commit "README names the checks the arrays sign-off did not run"), with a copy of
   the shared folder beside the clone: 60 Rust tests passed (1 ignored: the grid printer), 20 Python tests passed
   and 1 strict xfail (the listed miss), `SIGNOFF PASS arrays` with lock passed; 1 min 51 s in all.
