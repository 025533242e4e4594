* ----------------------------------------------------------------------------
* coil.sp    nominal L-match coil of every bench on rf
* ----------------------------------------------------------------------------

* Chosen with the node's capacitance at code 0 so that the bank's margins
* and range hold at every corner (bank bench). The drawn sense detector's
* plates put 6 fF more on rf than its estimated wiring, so the coil came
* down from 125 nH to keep the node's margin above code 0.
.param lnom=122n
