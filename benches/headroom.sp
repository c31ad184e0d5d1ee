* Meanta headroom: source and cascode margins at code 255, OUT at 0.55 V and 0.9 V

.include macro.spice

.include code255.spice
vhold out 0 0.55

.control
set num_threads=1

* The two lower segments of M2 run in triode as the source end of one long channel, so the
* stack saturates at its top segment M2C, and that segment's margin is the one printed.

* MSB cell and one reference cell at the bottom of the compliance range
op
let vds2 = v(xdut.xarr.xb7_0.src) - v(xdut.xarr.xb7_0.n2)
let vdsat2 = @m.xdut.xarr.xb7_0.xm2c.msky130_fd_pr__nfet_01v8[vdsat]
let vds4 = v(xdut.xarr.xb7_0.tail) - v(xdut.xarr.xb7_0.src)
let vdsat4 = @m.xdut.xarr.xb7_0.xm4.msky130_fd_pr__nfet_01v8[vdsat]
let msb2 = (vds2 - vdsat2) * 1000
let msb4 = (vds4 - vdsat4) * 1000

* Lower segments of the MSB cell, and its whole stack against the bottom segment's V_DSAT
let lower = v(xdut.xarr.xb7_0.n1)
let upper = v(xdut.xarr.xb7_0.n2)
let vdsat2a = @m.xdut.xarr.xb7_0.xm2a.msky130_fd_pr__nfet_01v8[vdsat]
let vdsat2b = @m.xdut.xarr.xb7_0.xm2b.msky130_fd_pr__nfet_01v8[vdsat]
let segment2a = (lower - vdsat2a) * 1000
let segment2b = (upper - lower - vdsat2b) * 1000
let stack2 = (v(xdut.xarr.xb7_0.src) - vdsat2a) * 1000

let vds2 = v(xdut.xarr.xref_0.src) - v(xdut.xarr.xref_0.n2)
let vdsat2 = @m.xdut.xarr.xref_0.xm2c.msky130_fd_pr__nfet_01v8[vdsat]
let vds4 = v(xdut.xarr.xref_0.tail) - v(xdut.xarr.xref_0.src)
let vdsat4 = @m.xdut.xarr.xref_0.xm4.msky130_fd_pr__nfet_01v8[vdsat]
let reference2 = (vds2 - vdsat2) * 1000
let reference4 = (vds4 - vdsat4) * 1000
let vcas = v(xdut.vcas)
let gline = v(xdut.gline)
echo "vds2_margin_mv = $&msb2"
echo "vds4_margin_mv = $&msb4"
echo "ref_vds2_margin_mv = $&reference2"
echo "ref_vds4_margin_mv = $&reference4"
echo "vds2a_margin_mv = $&segment2a"
echo "vds2b_margin_mv = $&segment2b"
echo "vds2_stack_margin_mv = $&stack2"
echo "vcas_v = $&vcas"
echo "gline_v = $&gline"

* MSB cell at the TIA's 0.9 V
alter vhold dc=0.9
op
let vds2 = v(xdut.xarr.xb7_0.src) - v(xdut.xarr.xb7_0.n2)
let vdsat2 = @m.xdut.xarr.xb7_0.xm2c.msky130_fd_pr__nfet_01v8[vdsat]
let vds4 = v(xdut.xarr.xb7_0.tail) - v(xdut.xarr.xb7_0.src)
let vdsat4 = @m.xdut.xarr.xb7_0.xm4.msky130_fd_pr__nfet_01v8[vdsat]
let msb2 = (vds2 - vdsat2) * 1000
let msb4 = (vds4 - vdsat4) * 1000
echo "vds2_margin_0v9_mv = $&msb2"
echo "vds4_margin_0v9_mv = $&msb4"
.endc
