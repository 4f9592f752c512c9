dac
* ---------------------------------------------------------------------------
* dac.spice   bias DAC output current at codes 30 and 20
* ---------------------------------------------------------------------------

.option method=gear reltol=1e-4
.param vdd_bias_offset=0

* supplies
vsup   sup   0    {vdd}
rsup   sup   vdd  1
csup   vdd   0    1n
vsupb  supb  0    {vdd_bias + vdd_bias_offset}
rsupb  supb  vddb 1
csupb  vddb  0    1n

* references, 1 uA with 1 Gohm, one for each DAC
iref   iref  0    1u
rref   iref  0    1g
iref2  iref2 0    1u
rref2  iref2 0    1g

* codes, 30 on the first DAC and 20 on the second
vhi    hi    0    {vdd}
vlo    lo    0    0
rb15   lo    a5   1k
rb14   hi    a4   1k
rb13   hi    a3   1k
rb12   hi    a2   1k
rb11   hi    a1   1k
rb10   lo    a0   1k
rb25   lo    b5   1k
rb24   hi    b4   1k
rb23   lo    b3   1k
rb22   hi    b2   1k
rb21   lo    b1   1k
rb20   lo    b0   1k
rst1   lo    s1   1k
rst2   lo    s2   1k

* nanowire node held at 100 mV
vw15   w15   0    0.1
vw10   w10   0    0.1

* blocks
x0 vdd 0 iref vbp vbpc vbn vbnc vset vseta vthr rdy vbpd nwr_bias
x3 vdd 0 iref2 vbp2 vbpc2 vbn2 vbnc2 vset2 vseta2 vthr2 rdy2 vbpd2 nwr_bias
crdy   rdy   0    20f
crdy2  rdy2  0    20f
x1 vdd vddb 0 vbp vbn vbpd a5 a4 a3 a2 a1 a0 s1 w15 nwr_dac
x2 vdd vddb 0 vbp2 vbn2 vbpd2 b5 b4 b3 b2 b1 b0 s2 w10 nwr_dac

* The power-on timer's positive feedback stalls gmin and source stepping
* at some slow corners; these guesses start it expired.
.nodeset v(x0.tcap)={vdd} v(x0.tb)=0 v(x0.treset)=0
+ v(x3.tcap)={vdd} v(x3.tb)=0 v(x3.treset)=0

.control
set num_threads=1
op
let i15_ua = i(vw15)*1e6
let i10_ua = i(vw10)*1e6
let v_iref = v(iref)
echo "i15_ua = $&i15_ua"
echo "i10_ua = $&i10_ua"
echo "v_iref = $&v_iref"
.endc
.end
