* Ideal differential sample-and-hold with a 0.8 mV differential hold offset
.param vdd=1.8 vcm=0.9
vclk clk 0 pulse(0 {vdd} 0 1n 1n 200n 500n)
vsp vsp 0 sin({vcm} 0.5 20k 0 0 20)
vsn vsn 0 sin({vcm} -0.5 20k 0 0 20)
rp vsp xp 1k
rn vsn xn 1k
sp xp cp clk 0 track
sn xn cn clk 0 track
cp cp 0 0.1p
cn cn 0 0.1p
.model track sw vt={vcm} vh=0 ron=1 roff=1e12
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1n 11.4u 0 50n
let vhp = v(cp) + 0.4m
let vhn = v(cn) - 0.4m
wrdata ideal_function.txt v(clk) v(vsp) v(vsn) vhp vhn
.endc
.end
