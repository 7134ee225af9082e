* miyodac unit mirror: one unit source and cascode mirrored 1:1, for sigma_e
* The two unit pairs are the array's unit and cascode sizes, kept equal by tests/test_netlists.py.

* unit current into the diode side
iunit 0 gate 3.922u
vcas vcas 0 0.675

* diode side
xcin gate vcas sin 0 sg13_lv_nmos w=1.2u l=0.5u
xsin sin gate 0 0 sg13_lv_nmos w=1.2u l=3.4u

* output side at a typical tail voltage
vtail tail 0 0.5
xcout tail vcas sout 0 sg13_lv_nmos w=1.2u l=0.5u
xsout sout gate 0 0 sg13_lv_nmos w=1.2u l=3.4u

.control
set num_threads=1
op
let unit_error_pct = (-i(vtail)/3.922e-6 - 1)*100/sqrt(2)
print unit_error_pct
.endc
.end
