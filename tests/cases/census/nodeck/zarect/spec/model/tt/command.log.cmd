cd x && tclsh tools/model_bench.tcl
