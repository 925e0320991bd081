MARXO model bench: the macro's admittances at XG and XS at 13.56 MHz, and its operating point
.include ../fixture.inc
.include ../../cells/marxo_ana.sp

* SUPPLIES AND SENSE
Vdd vdd_src 0 {vdd}
Vsense_vdd vdd_src vdd 0
Vbench vbench 0 {vdd}
Xref ib_src vbench bench_reference
Vsense_ib ib_src ibias 0

* ENABLE
Ven en_src 0 {vdd}
Ren en_src en 1k

* MACRO AND LOAD
* No crystal and no load capacitors: 1 A into one pin at a time gives the macro's own impedance matrix.
Xanalog xg xs ibias en clkraw enl vddl clk clkok vdd 0 marxo_ana
Xclk clkraw vdd bench_load
Ixg 0 xg dc 0 ac 1
Ixs 0 xs dc 0 ac 0

* CONVERGENCE
.nodeset v(xg)={0.6*vdd} v(xs)={0.25*vdd} v(clkraw)=0

.control
op
let xg_free_v = v(xg)
let xs_free_v = v(xs)
print xg_free_v xs_free_v

* IMPEDANCE MATRIX
ac lin 1 13.56meg 13.56meg
let z11 = v(xg)
let z21 = v(xs)
alter ixg acmag = 0
alter ixs acmag = 1
ac lin 1 13.56meg 13.56meg
let z12 = v(xg)
let z22 = v(xs)
let det = ac1.z11*z22 - z12*ac1.z21
let y11 = z22/det
let y12 = -z12/det
let y21 = -ac1.z21/det
let y22 = ac1.z11/det
let y11_re = real(y11)
let y11_im = imag(y11)
let y12_re = real(y12)
let y12_im = imag(y12)
let y21_re = real(y21)
let y21_im = imag(y21)
let y22_re = real(y22)
let y22_im = imag(y22)
print y11_re y11_im y12_re y12_im y21_re y21_im y22_re y22_im
.endc
.end
