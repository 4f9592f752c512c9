* ---------------------------------------------------------------------------
* record.spice   transient and record of the photon benches
* ---------------------------------------------------------------------------
* The deck sets tstop, tmax (the largest step) and the bias code with
* .csparam;
* photon_figures.py reads photons.dat.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(trig) v(count) v(xb.vdd) v(xb.xdut.rdy) v(snspd) v(xb.xdut.vamp) v(xb.xdut.blank) v(xb.xwire.h) i(v.xb.xwire.vwire)
tran 20p $&tstop 0 $&tmax
let trig = v(trig)
let count = v(count)
let vdd = v(xb.vdd)
let rdy = v(xb.xdut.rdy)
let h = v(xb.xwire.h)
let wire = i(v.xb.xwire.vwire)
let snspd = v(snspd)
let vamp = v(xb.xdut.vamp)
let blank = v(xb.xdut.blank)
let nominal = 0 * time + 0.5u * $&biascode
wrdata photons.dat trig count vdd rdy h wire snspd vamp blank nominal
.endc
