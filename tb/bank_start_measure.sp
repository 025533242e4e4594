* ----------------------------------------------------------------------------
* bank_start_measure.sp    C and Q at code-1, code and code+1 from AC runs
* ----------------------------------------------------------------------------

.control
let omega = 2*3.14159265*frf_c

* Sentinels first, because a let on a missing vector keeps the old value.
let c_node = vector(3)*0 - 1
let q_node = vector(3)*0 - 1
let c_bank = vector(3)*0 - 1
let q_bank = vector(3)*0 - 1
let c_rect = vector(3)*0 - 1
let q_rect = vector(3)*0 - 1

* ---------------------------------------------------------------- three codes
* The code lines sit at the bank's supply level. Each analysis opens a new
* plot, so each code's figures go to strings.
let k = 0
while k lt 3
  let cd = code_c - 1 + k
  let b4 = floor(cd/16)
  let b3 = floor((cd - 16*b4)/8)
  let b2 = floor((cd - 16*b4 - 8*b3)/4)
  let b1 = floor((cd - 16*b4 - 8*b3 - 4*b2)/2)
  let b0 = cd - 16*b4 - 8*b3 - 4*b2 - 2*b1
  let l4 = b4*vbank_c
  let l3 = b3*vbank_c
  let l2 = b2*vbank_c
  let l1 = b1*vbank_c
  let l0 = b0*vbank_c
  alter Vcode4 dc = $&l4
  alter Vcode3 dc = $&l3
  alter Vcode2 dc = $&l2
  alter Vcode1 dc = $&l1
  alter Vcode0 dc = $&l0
  ac lin 1 915e6 915e6
  let cn = -1
  let qn = -1
  let cb = -1
  let qb = -1
  let cr = -1
  let qr = -1
  let cn = imag(-i(Vrf))/omega*1e15
  let qn = imag(-i(Vrf))/real(-i(Vrf))
  let cb = imag(i(Vbk))/omega*1e15
  let qb = imag(i(Vbk))/real(i(Vbk))
  let cr = imag(i(Vrk))/omega*1e15
  let qr = imag(i(Vrk))/real(i(Vrk))
  set r$&k = "$&cn $&qn $&cb $&qb $&cr $&qr"
  let k = k + 1
end

* ---------------------------------------------------------------- figures
compose figs values $r0 $r1 $r2
let measured = (length(figs) eq 18)
let k = 0
while k lt length(figs)
  let measured = measured*(figs[k] gt 0)
  let k = k + 1
end
if measured
  echo "vstore_v = $&vlow_c"
  echo "bank_supply_v = $&vbank_c"
  let k = 0
  while k lt 18
    let f = figs[k]
    set f$&k = "$&f"
    let k = k + 1
  end
  echo "c_node_below_ff = $f0"
  echo "q_node_below = $f1"
  echo "c_bank_below_ff = $f2"
  echo "q_bank_below = $f3"
  echo "c_rect_below_ff = $f4"
  echo "q_rect_below = $f5"
  echo "c_node_at_ff = $f6"
  echo "q_node_at = $f7"
  echo "c_bank_at_ff = $f8"
  echo "q_bank_at = $f9"
  echo "c_rect_at_ff = $f10"
  echo "q_rect_at = $f11"
  echo "c_node_above_ff = $f12"
  echo "q_node_above = $f13"
  echo "c_bank_above_ff = $f14"
  echo "q_bank_above = $f15"
  echo "c_rect_above_ff = $f16"
  echo "q_rect_above = $f17"
else
  echo "bank start bench: a capacitance or a Q was not measured"
end
shell tclsh $ROOT/tools/ngspice_cpu.tcl
.endc
