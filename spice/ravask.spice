* ----------------------------------------------------------------------------
* ravask.spice    downlink ASK demodulator, upper level
* ----------------------------------------------------------------------------

.subckt ravask coil vdd vss vref ibias en settle clamp hold inject
+ trim0 trim1 trim2 trim3 trim4 data

* signal path
xdivider  coil tap vss                                   divider
xdetector vdd vss ib_pd tap env                          peak_detector
xfilter   vdd vss env clamp vm inp ib_bp                 bandpass
xvm       vdd vss en ib_vm vm                            vm_buffer

* slicer and trim
xslicer   vdd vss ib_cmp inp vm vref settle hold inject itrim data en comparator
xtrim     vdd vss ib_dac trim0 trim1 trim2 trim3 trim4 itrim trim_dac

* bias
xbias     vdd vss en ibias ib_pd ib_vm ib_cmp ib_dac ib_bp bias

.ends ravask
