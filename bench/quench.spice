quench
* ---------------------------------------------------------------------------
* quench.spice   quench switch on-resistance
* ---------------------------------------------------------------------------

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
vlo    lo    0    0
rqh    hi    qh   1k
rql    lo    ql   1k
rc6    lo    c6   1k
rc5    hi    c5   1k
rc4    lo    c4   1k
rc3    lo    c3   1k
rc2    lo    c2   1k
rc1    lo    c1   1k
rc0    lo    c0   1k
rall   hi    call 1k

* 10 uA into each node, with a unit ac current for the shunt
inom   0     nnom dc 10u ac 1
iall   0     nall dc 10u ac 1
iload  0     nld  dc 10u ac 1

* code 32, code 127, and q low
x1 vdd 0 vbn qh c6 c5 c4 c3 c2 c1 c0 nnom nwr_input
x2 vdd 0 vbn qh call call call call call call call nall nwr_input
x3 vdd 0 vbn ql c6 c5 c4 c3 c2 c1 c0 nld nwr_input

.control
set num_threads=1
ac lin 1 1k 1k
let r_nom  = mag(v(nnom))
let r_all  = mag(v(nall))
let r_load = mag(v(nld))
let r_on_ohm    = r_nom*r_load/(r_load - r_nom)
let r_all_ohm   = r_all*r_load/(r_load - r_all)
let r_load_kohm = r_load/1e3
echo "r_on_ohm = $&r_on_ohm"
echo "r_all_ohm = $&r_all_ohm"
echo "r_load_kohm = $&r_load_kohm"
.endc
.end
