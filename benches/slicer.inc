* ----------------------------------------------------------------------------
* slicer.inc    comparator and trim DAC fixture of the slicer benches
* ----------------------------------------------------------------------------

* code, vmid and vreference are the including deck's parameters

* ---- supplies and references ----
Vdd     vdd      0        {vdd}
Vss     vss      0        0
Vvm     vm_src   0        {vmid}
Rvm     vm_src   vm       2k
Vref    vref     0        {vreference}
Icmp    vdd      ib_cmp   1u
Idac    vdd      ib_dac   1u
Ven     en_src   0        {vdd}
Ren     en_src   en       1k

* ---- trim code ----
Vt0     t0_src   0        {vdd*(code - 2*floor(code/2))}
Vt1     t1_src   0        {vdd*(floor(code/2) - 2*floor(code/4))}
Vt2     t2_src   0        {vdd*(floor(code/4) - 2*floor(code/8))}
Vt3     t3_src   0        {vdd*(floor(code/8) - 2*floor(code/16))}
Vt4     t4_src   0        {vdd*(floor(code/16) - 2*floor(code/32))}
Rt0     t0_src   trim0    1k
Rt1     t1_src   trim1    1k
Rt2     t2_src   trim2    1k
Rt3     t3_src   trim3    1k
Rt4     t4_src   trim4    1k

* ---- device under test ----
Xc      vdd vss ib_cmp inp vm vref settle hold inject itrim data en comparator
Xd      vdd vss ib_dac trim0 trim1 trim2 trim3 trim4 itrim trim_dac
Cload   data     0        20f
