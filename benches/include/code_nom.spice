* The bias cell's nominal trim code (the code nearest 2 uA at tt), as xschem/bias.sch states it.
* tests/test_code_nom.py holds the two equal.
.param code_nom = 5
