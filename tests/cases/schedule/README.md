# tests/cases/schedule

A made-up pair of `signoff run` folders for tests/test_schedule.py (tools/schedule.py): `railtrim/` (a models
configuration: deck and command benches, extraction under cells/, one fault with its nested rerun) and `core/`
(an analog one: DRC, LVS and pex as checks). The files hold no real output. times.json gives each timed file's
last write in seconds after the file's birth (the test copies the tree, then sets those times): the expected
schedule is railtrim 260 core-seconds (gain 100 + 50; settle 50 + 40 ngspice at once plus 10 s outside them;
extraction 5; the fault's patch and build 3 and rerun 2) and core 24 (core_gain 2 + 2 outside the run; DRC 17,
LVS 1.5, pex 1.5; the extraction is inside LVS and pex).
