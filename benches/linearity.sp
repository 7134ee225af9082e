* miyodac linearity: 256-code DC sweep of bias, array and switch pairs

* supplies and reference
.include $ROOT/benches/reference.spice
.param cref=0.2p
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vsupply_ref vddref 0 {vdd}
xref refout vddref 0 miyodac_reference
vprobe_ref refout iref 0
cref iref 0 {cref}
vpd pd 0 0

* terminations through probes
vprobe_p vdda tp 0
vprobe_n vdda tn 0
xtermp tp outp 0 miyodac_term
xtermn tn outn 0 miyodac_term
cloadp outp 0 2p
cloadn outn 0 2p

* bias and array
xbias iref vbn vcas pd vdda vddd 0 miyodac_bias
xarray vbn vcas tm0 tm1 tm2 tm3 tm4 tm5 tm6 tm7 tm8 tm9 tm10 tm11 tm12 tm13 tm14 tb0 tb1 tb2 tb3 0 miyodac_array

* code sweep, switch gates held at driver levels (0 and vddd)
* The sweep runs in quarter codes and the gates ramp between the levels of two
* neighbouring codes, because a full-swing jump from one point to the next makes
* the solver fall back to gmin stepping. Only whole codes are written out.
.func segment(x) {floor(x/16 + 1e-6)}
.func nibble(x) {x - 16*segment(x)}
.func bitv(x, w) {floor(nibble(x)/w + 1e-6) - 2*floor(nibble(x)/(2*w) + 1e-6)}
.func ramp(x) {x - floor(x + 1e-6)}
vcode code 0 0
bgp_t0 gp_t0 0 v={vddd}*min(max(v(code) - 15, 0), 1)
bgn_t0 gn_t0 0 v={vddd} - v(gp_t0)
xsw_t0 tm0 gp_t0 gn_t0 outp outn 0 miyodac_switch16
bgp_t1 gp_t1 0 v={vddd}*min(max(v(code) - 31, 0), 1)
bgn_t1 gn_t1 0 v={vddd} - v(gp_t1)
xsw_t1 tm1 gp_t1 gn_t1 outp outn 0 miyodac_switch16
bgp_t2 gp_t2 0 v={vddd}*min(max(v(code) - 47, 0), 1)
bgn_t2 gn_t2 0 v={vddd} - v(gp_t2)
xsw_t2 tm2 gp_t2 gn_t2 outp outn 0 miyodac_switch16
bgp_t3 gp_t3 0 v={vddd}*min(max(v(code) - 63, 0), 1)
bgn_t3 gn_t3 0 v={vddd} - v(gp_t3)
xsw_t3 tm3 gp_t3 gn_t3 outp outn 0 miyodac_switch16
bgp_t4 gp_t4 0 v={vddd}*min(max(v(code) - 79, 0), 1)
bgn_t4 gn_t4 0 v={vddd} - v(gp_t4)
xsw_t4 tm4 gp_t4 gn_t4 outp outn 0 miyodac_switch16
bgp_t5 gp_t5 0 v={vddd}*min(max(v(code) - 95, 0), 1)
bgn_t5 gn_t5 0 v={vddd} - v(gp_t5)
xsw_t5 tm5 gp_t5 gn_t5 outp outn 0 miyodac_switch16
bgp_t6 gp_t6 0 v={vddd}*min(max(v(code) - 111, 0), 1)
bgn_t6 gn_t6 0 v={vddd} - v(gp_t6)
xsw_t6 tm6 gp_t6 gn_t6 outp outn 0 miyodac_switch16
bgp_t7 gp_t7 0 v={vddd}*min(max(v(code) - 127, 0), 1)
bgn_t7 gn_t7 0 v={vddd} - v(gp_t7)
xsw_t7 tm7 gp_t7 gn_t7 outp outn 0 miyodac_switch16
bgp_t8 gp_t8 0 v={vddd}*min(max(v(code) - 143, 0), 1)
bgn_t8 gn_t8 0 v={vddd} - v(gp_t8)
xsw_t8 tm8 gp_t8 gn_t8 outp outn 0 miyodac_switch16
bgp_t9 gp_t9 0 v={vddd}*min(max(v(code) - 159, 0), 1)
bgn_t9 gn_t9 0 v={vddd} - v(gp_t9)
xsw_t9 tm9 gp_t9 gn_t9 outp outn 0 miyodac_switch16
bgp_t10 gp_t10 0 v={vddd}*min(max(v(code) - 175, 0), 1)
bgn_t10 gn_t10 0 v={vddd} - v(gp_t10)
xsw_t10 tm10 gp_t10 gn_t10 outp outn 0 miyodac_switch16
bgp_t11 gp_t11 0 v={vddd}*min(max(v(code) - 191, 0), 1)
bgn_t11 gn_t11 0 v={vddd} - v(gp_t11)
xsw_t11 tm11 gp_t11 gn_t11 outp outn 0 miyodac_switch16
bgp_t12 gp_t12 0 v={vddd}*min(max(v(code) - 207, 0), 1)
bgn_t12 gn_t12 0 v={vddd} - v(gp_t12)
xsw_t12 tm12 gp_t12 gn_t12 outp outn 0 miyodac_switch16
bgp_t13 gp_t13 0 v={vddd}*min(max(v(code) - 223, 0), 1)
bgn_t13 gn_t13 0 v={vddd} - v(gp_t13)
xsw_t13 tm13 gp_t13 gn_t13 outp outn 0 miyodac_switch16
bgp_t14 gp_t14 0 v={vddd}*min(max(v(code) - 239, 0), 1)
bgn_t14 gn_t14 0 v={vddd} - v(gp_t14)
xsw_t14 tm14 gp_t14 gn_t14 outp outn 0 miyodac_switch16
bgp_b0 gp_b0 0 v={vddd}*(bitv(floor(v(code) + 1e-6), 1) + ramp(v(code))*(bitv(floor(v(code) + 1e-6) + 1, 1) - bitv(floor(v(code) + 1e-6), 1)))
bgn_b0 gn_b0 0 v={vddd} - v(gp_b0)
xsw_b0 tb0 gp_b0 gn_b0 outp outn 0 miyodac_switch1
bgp_b1 gp_b1 0 v={vddd}*(bitv(floor(v(code) + 1e-6), 2) + ramp(v(code))*(bitv(floor(v(code) + 1e-6) + 1, 2) - bitv(floor(v(code) + 1e-6), 2)))
bgn_b1 gn_b1 0 v={vddd} - v(gp_b1)
xsw_b1 tb1 gp_b1 gn_b1 outp outn 0 miyodac_switch2
bgp_b2 gp_b2 0 v={vddd}*(bitv(floor(v(code) + 1e-6), 4) + ramp(v(code))*(bitv(floor(v(code) + 1e-6) + 1, 4) - bitv(floor(v(code) + 1e-6), 4)))
bgn_b2 gn_b2 0 v={vddd} - v(gp_b2)
xsw_b2 tb2 gp_b2 gn_b2 outp outn 0 miyodac_switch4
bgp_b3 gp_b3 0 v={vddd}*(bitv(floor(v(code) + 1e-6), 8) + ramp(v(code))*(bitv(floor(v(code) + 1e-6) + 1, 8) - bitv(floor(v(code) + 1e-6), 8)))
bgn_b3 gn_b3 0 v={vddd} - v(gp_b3)
xsw_b3 tb3 gp_b3 gn_b3 outp outn 0 miyodac_switch8

.control
set num_threads=1
dc vcode 0 255 0.25
let sweep_ip = i(vprobe_p)
let sweep_in = i(vprobe_n)

* whole codes only, with code as the scale of the new plot
setplot new
let code = vector(256)
let ip = vector(256)
let in = vector(256)
let k = 0
while k < 256
  let ip[k] = dc1.sweep_ip[4*k]
  let in[k] = dc1.sweep_in[4*k]
  let k = k + 1
end
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata linearity.dat ip in
.endc
.end
