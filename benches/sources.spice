* references and bias currents of the column ADC benches
* each reference is a regulated source with 1 ohm output resistance;
* each bias is a 10 uA mirror output modelled with 10 Mohm.

.param vrl_v=0.400 vrh_v=1.424 vcl_v=1.392
.param vfl_v=0.8451 vfh_v=0.9789

vrl_src vrl_s 0 {vrl_v}
rrl_src vrl_s vrl 1
vrh_src vrh_s 0 {vrh_v}
rrh_src vrh_s vrh 1
vfl_src vfl_s 0 {vfl_v}
rfl_src vfl_s vfl 1
vfh_src vfh_s 0 {vfh_v}
rfh_src vfh_s vfh 1
vcl_src vcl_s 0 {vcl_v}
rcl_src vcl_s vcl 1

ibc_src vdd ibias_bc 10u
rbc_src vdd ibias_bc 10meg
ibf_src vdd ibias_bf 10u
rbf_src vdd ibias_bf 10meg
icmp_src vdd ibias_cmp 10u
rcmp_src vdd ibias_cmp 10meg
