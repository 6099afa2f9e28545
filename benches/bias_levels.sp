Bias window ends and band search check levels
.include corner.inc

Vdd vdd 0 {vdd}

* Three copies together need more than the default 100 DC iterations at ss and -40 C.
.options itl1=500

* one bias cell for each preset select code (s0, s1)
xbias_check_low nbias_check_low vlo_check_low vmid_check_low vhi_check_low vpre_check_low 0 0 vdd 0 dll_bias
xbias_vmid nbias_vmid vlo_vmid vmid_vmid vhi_vmid vpre_vmid vdd 0 vdd 0 dll_bias
xbias_check_high nbias_check_high vlo_check_high vmid_check_high vhi_check_high vpre_check_high vdd vdd vdd 0 dll_bias

.control
set num_threads=1
op
print v(vlo_vmid) v(vmid_vmid) v(vhi_vmid) v(vpre_check_low) v(vpre_vmid) v(vpre_check_high)
.endc
.end
