* pump held at its running levels until calibration ends

* Pull VMID and V+ to vmid_hold and vplus_hold through 100 ohm, and let go
* while CAL_DONE rises. This stands in for .ic, whose pump levels and dead
* supply had no consistent operating point. The pump is still until
* CAL_DONE, and without the hold its leakage would drain VMID by up to
* 0.3 V (ff_1v32_70c) before the first event.
bhold_vmid xdut.vmid 0 i = (v(xdut.vmid) - {vmid_hold}) / 100 * min(1, max(0, ({0.75 * vdd} - v(cal_done)) / {0.5 * vdd}))
bhold_vplus vplus 0 i = (v(vplus) - {vplus_hold}) / 100 * min(1, max(0, ({0.75 * vdd} - v(cal_done)) / {0.5 * vdd}))
