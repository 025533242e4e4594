* ----------------------------------------------------------------------------
* coil.sp    nominal L-match coil of every bench on rf
* ----------------------------------------------------------------------------

* Chosen with the node's capacitance at code 0 so that the bank's margins
* and range hold at every corner (bank bench).
.param lnom=125n
