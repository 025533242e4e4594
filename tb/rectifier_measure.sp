* ----------------------------------------------------------------------------
* rectifier_measure.sp    input resistance and capacitance from the fundamental
* ----------------------------------------------------------------------------

.control
option method=gear reltol=1e-4
save i(Vrf) i(Vload)
tran 10p 1.2u 0 20p uic

* fundamental current over exactly 200 RF cycles (218.58 ns)
let omega = 2*3.14159265*frf_c
let period = 1/frf_c
let in_phase = -i(Vrf)*sin(omega*time)
let quadrature = -i(Vrf)*cos(omega*time)
meas tran q_real integ in_phase from=0.98e-6 to=1.19858e-6
meas tran q_imag integ quadrature from=0.98e-6 to=1.19858e-6
meas tran iload avg i(Vload) from=0.98e-6 to=1.19858e-6
let g_in = 2*q_real/(200*period)/vrf_c
let c_in = 2*q_imag/(200*period)/(omega*vrf_c)
let rp_kohm = 1e-3/g_in
let cp_ff = c_in*1e15
let q_rect = omega*c_in/g_in
let iout_ua = iload*1e6
let c_node_ff = 1e15/(omega*omega*lcoil_c)

echo "rp_kohm = $&rp_kohm"
echo "cp_ff = $&cp_ff"
echo "q_rect = $&q_rect"
echo "iout_ua = $&iout_ua"
echo "c_node_ff = $&c_node_ff"
shell tclsh $ROOT/tools/ngspice_cpu.tcl
.endc
