* resistor-loaded common-source stage on ideal supply and gate sources, with a current probe at the output
vdd vdd 0 {vdd}
vg g 0 dc {vgs} ac 1
xm out g 0 0 sg13_hv_nmos w={width*1e-6} l={length*1e-6} ng={fingers}
xr vdd out 0 rppd w={rppd_width*1e-6} l={rppd_length*1e-6} b=0
xc out 0 cap_cmim w={cmim_side*1e-6} l={cmim_side*1e-6}
iprobe 0 out dc 0 ac 1
