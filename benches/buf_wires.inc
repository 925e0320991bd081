* WIRE LOADS OF THE BUFFER
* Placed beside each marxo_buf of the buffer's benches, on its inner nets.
* Magic's extraction of the drawn macro (capacitance only, make build on commit 63dd409): each buffer net's
* couplings of 0.2 fF or more to another, the rest to ground. IN and o1 share 8.5 fF, much of it on
* neighbouring Metal3 tracks, and the gain stage multiplies it at IN: without it the buffer toggled at half
* the drawn macro's swing.
.subckt buf_wires xg in o1 o2 vdda vddd nx px clkraw
Cin_o1 in o1 8.48f
Cxg_in xg in 5.68f
Cclk_o2 clkraw o2 4.21f
Co2_px o2 px 3.88f
Co1_px o1 px 3.53f
Co1_o2 o1 o2 3.51f
Cclk_vddd clkraw vddd 3.45f
Cpx_vddd px vddd 3.22f
Co2_vddd o2 vddd 2.71f
Cnx_o1 nx o1 2.25f
Cnx_vddd nx vddd 2.02f
Co1_vdda o1 vdda 1.66f
Cnx_o2 nx o2 1.59f
Cin_vddd in vddd 0.34f
Co1_vddd o1 vddd 0.31f
Cin_nx in nx 0.24f
Cxg_o1 xg o1 0.21f
Cin in 0 6.19f
Co1 o1 0 9.04f
Co2 o2 0 4.68f
Cvdda vdda 0 3.87f
Cvddd vddd 0 4.32f
Cpx px 0 3.89f
Cnx nx 0 0.52f
Cclk clkraw 0 6.85f
.ends buf_wires
