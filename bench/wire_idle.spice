* ---------------------------------------------------------------------------
* wire_idle.spice   superconducting start of the bench nanowire
* ---------------------------------------------------------------------------
* The nanowire is bistable at the operating point, and a run can settle
* there with the hotspot open. The photon benches start it superconducting.
.ic v(xb.xwire.h)=0
