* The bias cell's nominal trim code (the code nearest 2 uA at tt), as xschem/bias.sch states it.
* tests/test_code_nom.py holds the two equal; benches/include/trim_nominal.spice puts it on the trim pins.
.param code_nom = 5
