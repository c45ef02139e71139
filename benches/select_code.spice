* ==============================================================================
* select_code.spice  Host drive of the default select code
* ==============================================================================

* Code 3: sel0 = 1, sel1 = 1, sel2 = 0
rsel0   vdd sel0 1k
rsel1   vdd sel1 1k
rsel2   0   sel2 1k
