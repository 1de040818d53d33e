# ngspice logs for tests/test_parse.py

Every file here except this README is written by `generate.py`. Do not edit them by hand.
To rebuild them, run this from the project root (it needs ngspice on the PATH and `PDK_ROOT` set):

    python tests/cases/parse/generate.py

The generator renders a 3-row arc deck (`sky130_fd_sc_hd__lpflow_inputiso0p_1`, arc A_X, corner
tt_025C_1v80, the first three kit grid slews, each with its own grid load) with
`knoll.decks.render_arc`. It runs the deck and two edited copies through `knoll.run.simulate`:

| deck | edit | log |
| --- | --- | --- |
| `clean.sp` | none | `clean.log`: a clean run |
| `failed.sp` | step 1 sets `alterparam cl=1` (1 F), so X never crosses; this is the never-crossed bench of `knoll selftest`, taken from `knoll.selftest.never_crossed_job` | `failed.log`: four real `Error: measure ... out of interval` / `.meas tran ... failed!` pairs in step 1 |
| `error.sp` | step 1 adds `alterparam no_such_param=1` | `error.log`: ngspice's real `Error: parameter 'no_such_param' not found,` in step 1 |

The other logs are `clean.log` with one small edit each, all in step 1 unless a row says otherwise:

| log | edit |
| --- | --- |
| `unparsed.log` | a line that ngspice never prints, inserted after the `cell_fall` value |
| `outside.log` | the `settle_2` value line repeated after `end 1` |
| `twice.log` | the `cell_fall` value line given twice |
| `missing.log` | the `rise_transition` value line removed |
| `truncated.log` | the log cut through the middle of the `cell_fall` value line of step 2, the last step |

In the saved decks the model path reads `$PDK_ROOT/...` instead of the local PDK folder. ngspice
does not expand it, so to run a saved deck by hand, put the real path back first:
`sed "s|\$PDK_ROOT|$PDK_ROOT|" clean.sp > /tmp/clean.sp`. The generator does not read the saved
decks, because it renders them again each time.

`.gitignore` hides `*.log`, so add new or changed logs with `git add -f`.
