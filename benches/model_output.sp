* miyodac model block run: both terminations with their loads and every switch drain at code 128, a current step on each
.include $ROOT/benches/cell_bench.spice
vpd pdsrc 0 0

* terminations through probes, next-stage loads and the core's estimated output wires
vprobe_p vdda tp 0
vprobe_n vdda tn 0
xtermp tp outp 0 miyodac_term
xtermn tn outn 0 miyodac_term
cloadp outp 0 2p
cloadn outn 0 2p
cwoutp outp 0 0.15p
cwoutn outn 0 0.15p

* current steps, on outp at 1 ns and on outn at 5 ns
istepp outp 0 pulse(0 40u 1n 10p 10p 20n 40n)
istepn outn 0 pulse(0 40u 5n 10p 10p 20n 40n)

* switch pairs at code 128
xsw_t0 tm0 vddd 0 outp outn 0 miyodac_switch16
xsw_t1 tm1 vddd 0 outp outn 0 miyodac_switch16
xsw_t2 tm2 vddd 0 outp outn 0 miyodac_switch16
xsw_t3 tm3 vddd 0 outp outn 0 miyodac_switch16
xsw_t4 tm4 vddd 0 outp outn 0 miyodac_switch16
xsw_t5 tm5 vddd 0 outp outn 0 miyodac_switch16
xsw_t6 tm6 vddd 0 outp outn 0 miyodac_switch16
xsw_t7 tm7 vddd 0 outp outn 0 miyodac_switch16
xsw_t8 tm8 0 vddd outp outn 0 miyodac_switch16
xsw_t9 tm9 0 vddd outp outn 0 miyodac_switch16
xsw_t10 tm10 0 vddd outp outn 0 miyodac_switch16
xsw_t11 tm11 0 vddd outp outn 0 miyodac_switch16
xsw_t12 tm12 0 vddd outp outn 0 miyodac_switch16
xsw_t13 tm13 0 vddd outp outn 0 miyodac_switch16
xsw_t14 tm14 0 vddd outp outn 0 miyodac_switch16
xsw_b0 tb0 0 vddd outp outn 0 miyodac_switch1
xsw_b1 tb1 0 vddd outp outn 0 miyodac_switch2
xsw_b2 tb2 0 vddd outp outn 0 miyodac_switch4
xsw_b3 tb3 0 vddd outp outn 0 miyodac_switch8

.control
set num_threads=1
save i(vprobe_p) i(vprobe_n)
tran 10p 9n
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata output.dat i(vprobe_p) i(vprobe_n)
.endc
.end
