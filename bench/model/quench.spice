model bench: quench switch conductance of every bit
* ---------------------------------------------------------------------------
* quench.spice   switch resistance by bit, all bits and load
* ---------------------------------------------------------------------------
.include @HEADER@
.include @NETLIST@
.option method=gear reltol=1e-4

* supply
vsup   sup   0    {vdd}
rsup   sup   vdd  1
csup   vdd   0    1n

* vbn from a kit unit on a 1 uA bench source
ibn    vdd   vbn  1u
xbn    vbn   vbn  0  0  sg13_lv_nmos w=1u l=2u ng=1 m=1

* q and codes, each through 1 kohm
vhi    hi    0    {vdd}
rqh    hi    qh   1k
rql    0     ql   1k
rhi    hi    chi  1k
rlo    0     clo  1k

* 10 uA into each node, with a unit ac current
i0     0  n0  dc 10u ac 1
i1     0  n1  dc 10u ac 1
i2     0  n2  dc 10u ac 1
i3     0  n3  dc 10u ac 1
i4     0  n4  dc 10u ac 1
i5     0  n5  dc 10u ac 1
i6     0  n6  dc 10u ac 1
iall   0  nall dc 10u ac 1
iload  0  nld dc 10u ac 1

* one bit at a time, every bit, and q low
x0   vdd 0 vbn qh clo clo clo clo clo clo chi n0   nwr_input
x1   vdd 0 vbn qh clo clo clo clo clo chi clo n1   nwr_input
x2   vdd 0 vbn qh clo clo clo clo chi clo clo n2   nwr_input
x3   vdd 0 vbn qh clo clo clo chi clo clo clo n3   nwr_input
x4   vdd 0 vbn qh clo clo chi clo clo clo clo n4   nwr_input
x5   vdd 0 vbn qh clo chi clo clo clo clo clo n5   nwr_input
x6   vdd 0 vbn qh chi clo clo clo clo clo clo n6   nwr_input
xall vdd 0 vbn qh chi chi chi chi chi chi chi nall nwr_input
xld  vdd 0 vbn ql clo chi clo clo clo clo clo nld  nwr_input

.control
set num_threads=1
ac lin 1 1k 1k
let r_load = mag(v(nld))
let r_load_kohm = r_load / 1e3
echo "r_load_kohm = $&r_load_kohm"
let r_bit = mag(v(n0))
let rq_bit0_ohm = r_bit * r_load / (r_load - r_bit)
echo "rq_bit0_ohm = $&rq_bit0_ohm"
let r_bit = mag(v(n1))
let rq_bit1_ohm = r_bit * r_load / (r_load - r_bit)
echo "rq_bit1_ohm = $&rq_bit1_ohm"
let r_bit = mag(v(n2))
let rq_bit2_ohm = r_bit * r_load / (r_load - r_bit)
echo "rq_bit2_ohm = $&rq_bit2_ohm"
let r_bit = mag(v(n3))
let rq_bit3_ohm = r_bit * r_load / (r_load - r_bit)
echo "rq_bit3_ohm = $&rq_bit3_ohm"
let r_bit = mag(v(n4))
let rq_bit4_ohm = r_bit * r_load / (r_load - r_bit)
echo "rq_bit4_ohm = $&rq_bit4_ohm"
let r_bit = mag(v(n5))
let rq_bit5_ohm = r_bit * r_load / (r_load - r_bit)
echo "rq_bit5_ohm = $&rq_bit5_ohm"
let r_bit = mag(v(n6))
let rq_bit6_ohm = r_bit * r_load / (r_load - r_bit)
echo "rq_bit6_ohm = $&rq_bit6_ohm"
let r_bit = mag(v(nall))
let rq_all_ohm = r_bit * r_load / (r_load - r_bit)
echo "rq_all_ohm = $&rq_all_ohm"
.endc
.end
