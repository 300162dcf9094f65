# Design review: what answers each finding

The design review of the plan (shared design-review document, findings R1 to
R11) and the second review's cases (issue 7) are listed here, each with the
part of the project that answers it and the test or run that shows it, or
`open` with the part that will. A run named here is one whose output was
read in full.

## First review

| id | finding | answer in the project | test or run | state |
|---|---|---|---|---|
| R1 | [[rebuilt]] compared each view with itself | generators write build/views only; `make update-views` is the one writer of views/; [[rebuilt]] pairs views/X with build/views/X for cdl, mag, lef, verilog; .mag has `timestamp 0`; GDS has fixed dates | [[fault]] `lef_edit_rebuilt`: a planted edit of the committed views/lef/uvera_xor2_1.lef fails rebuilt in every `signoff run` (first caught in the run recorded below) | closed |
| R2 | clock energy from an ideal CLK source | open: the clock benches (issue for the clock study) drive CLK through the kit's clkbuf_1 | - | open |
| R3 | one clock bench waits on undrawn scff_2 | open: one bench per cell, with the benches | - | open |
| R4 | CI budget; nproc oversubscribes | .ci/run and `make test` print each step's wall time; the characteriser's pool (next issue) sizes from os.sched_getaffinity and the cgroup quota | step times of this issue's CI run, below | step times: closed; pool: open |
| R5 | aging resolution and cost | open: the aging benches | - | open |
| R6 | dynamic node with the clock stopped | open: retention benches with the flops | - | open |
| R7 | device map on fingers and source/drain order | open: studies/devmap.py (brief:study:devmap) | - | open |
| R8 | side-state sweep cost | open: the characteriser (next issue) | - | open |
| R9 | fault builds re-run the flow | every [[fault]] builds with `make views CELL=...` (seconds, no extraction, ngspice or flow) | tests/test_faults.py reads signoff/uvera.toml and holds every build to that form | closed |
| R10 | working loop | `make views CELL=..`, `make update-views`; `signoff run --only` while working | Makefile targets; see the loop times below | targets: closed; char targets: open |
| R11 | stress measure and reconstruction | open: scffm_1 and the stress benches | - | open |

## Second review (issue 7)

| case | finding | answer | state |
|---|---|---|---|
| 7.1 | the retention bench never holds D equal to Q on the SCFF cells for the full time, and names no stored value, so a node that floats only when D == Q can pass | the retention bench must hold every combination of CLK (0, 1), D (0, 1) and stored Q (0, 1) for the full 100 us (for ddcg_1 also both latched enable values), and q_ok must also require the stored Q to be right just before the next rising edge; written into the pending row brief:study:retention | not built yet (listed) |
| 7.2 | overhead_ratio names no data edge, so a slow edge can pass | the clock bench must measure CLK->Q and setup for D rising and D falling, add them per value, and take the larger sum for the DUT and for dfxtp_1 before forming overhead_ratio; written into the pending row brief:study:clock | not built yet (listed) |

## Runs

Runs of the issue that built the geometry core and the first two row cells
(2026-12-19, on this machine, 8 cores):

- `bash .ci/run` on a clean clone, 8 cores: install 7 s; `make test` 48 s, of
  which make (views, with the venv's first install) 25 s, pytest 6 s, `signoff
  run` 16 s; CI total 56 s; last line `SIGNOFF OPEN`, exit 0.
- the same under `taskset -c 0,1` (2 cores): install 4 s; make 21 s, pytest
  4 s, `signoff run` 21 s; CI total 51 s, exit 0. (pip's cache from the first
  run was warm.)
- `signoff run signoff/uvera.toml` with both faults: `faults` 2 of 2 passed:
  lef_edit_rebuilt caught by `rebuilt:views/lef/uvera_xor2_1.lef` (differs from
  the built LEF), dqcmp_inner_cut caught by `lvs:uvera_dqcmp_1` (13 nets in
  the layout, 11 in the schematic; n_x unmatched).
- drawn checks of uvera_xor2_1 and uvera_dqcmp_1: drc (KLayout deck and
  Magic's full rules), lvs (10 devices, 7 ports), pex, lef, original (differs
  from all 1170 kit cells), abutment (34 side-by-side junctions in 9 rows,
  with tapvpwrvgnd_1, dlclkp_1 and fill_1) all pass; logic passes at
  tt_025C_1v80 and ss_100C_1v60 against the Verilog model (48 steps each).
- working loop: `make views CELL=uvera_dqcmp_1` about 1 s after the venv
  exists; `signoff run signoff/uvera.toml --only drc,lvs,lef,pex,abutment,logic`
  about 15 s.
