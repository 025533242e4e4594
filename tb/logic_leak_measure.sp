* ----------------------------------------------------------------------------
* logic_leak_measure.sp    netlist and equivalent currents, reset and frozen
* ----------------------------------------------------------------------------

* Operating points are settled by construction, so no window or drift
* applies. KLU solves the netlist's operating point in a fraction of the
* default solver's time.
.options klu
.control
option reltol=1e-4 itl1=1000
let half = vctl_c/2

* ---------------------------------------------------------------- reset
op
let reset_na = -i(Vlogic)*1e9
let equiv_reset_na = -i(Veqreset)*1e9
let reset_run = v(run) gt half
echo "reset_na = $&reset_na"
echo "equiv_reset_na = $&equiv_reset_na"
if reset_run
  let reset_error_pct = 100*(equiv_reset_na/reset_na - 1)
  echo "reset_error_pct = $&reset_error_pct"
else
  echo "logic leak bench: the netlist in reset does not hold run high"
end

* ---------------------------------------------------------------- frozen
* The frozen netlist must have settled in the state that its node sets
* describe, read at its outputs, before the two are compared.
alter vuvlo dc = $&vctl_c
op
let frozen_na = -i(Vlogic)*1e9
let equiv_frozen_na = -i(Veqfrozen)*1e9
let code = (v(code4) gt half)*16 + (v(code3) gt half)*8 + (v(code2) gt half)*4 + (v(code1) gt half)*2 + (v(code0) gt half)
let trim = (v(trim4) gt half)*16 + (v(trim3) gt half)*8 + (v(trim2) gt half)*4 + (v(trim1) gt half)*2 + (v(trim0) gt half)
let stopped = v(run) lt half
echo "frozen_na = $&frozen_na"
echo "equiv_frozen_na = $&equiv_frozen_na"
echo "frozen_code = $&code"
echo "frozen_trim = $&trim"
if (code eq frozen_code_c) & (trim eq frozen_trim_c) & stopped
  let frozen_error_pct = 100*(equiv_frozen_na/frozen_na - 1)
  echo "frozen_error_pct = $&frozen_error_pct"
else
  echo "logic leak bench: the frozen netlist settled at code $&code, trim $&trim, not in its frozen state"
end
shell tclsh $ROOT/tools/ngspice_cpu.tcl
.endc
