# hv stress: naming, rebuild and open-list slips

The step bench names the device and pair that set `hv_stress_max_v`. After the clock tree's rebuild the worst pair moved to entry 2059, and the bench printed `hv worst pair:  of ,` with both names empty. ngspice returns an empty word for a list index of 1000 or more, which a short trial deck showed (index 999 read, 1000 empty). `tools/hv_stress.py` now keeps the names in lists of 500 and picks the list by the entry's number. `tests/test_hv_stress.py` holds a case with 1,209 pairs whose worst lies past entry 1200, and it failed before the change.

`make hv` did not rerun when a leaf netlist changed, because `CELLS` was defined below the rule that lists it as a prerequisite, and make expands a prerequisite list where the rule is read. A step run at three corners therefore read the pairs of the old cell latch and was discarded. `CELLS` is now defined beside `NETLISTS`.

The hv rating rows first carried their three attempts in `out_of_reach` as sentences. signoff reads each entry as a file, so CI on da9c751 reported those items as errors, which the open list covered. With the three notes as entries, a trial with a reduced configuration printed the rows only as notes, and they were taken off `signoff/pending`. A full `signoff run` still judges an unmet row with records as missed, so CI on 3d19561 failed on those three rows and nothing else. The rows are back in `signoff/pending` beside their records.

A scratch copy of the project under a folder with a capital letter failed the test-mode bench, because ngspice lowercases the d_cosim `sim_args` path and Icarus found no `idac_digital.vvp`. The run went on without logic, and the bench failed on TEST_BUSY never rising. Project folders must have lowercase paths.
