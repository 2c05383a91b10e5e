blk_ddta_tran: master at 125 kHz, current and THD
.param vdd=3.3
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../circuit/ddta_core.sp
.include ../circuit/ddta.sp
.param f0=125k

.subckt tdut il vs params: amp=40m rl=1k
Vdd vdd 0 {vdd}
Vrs vrs 0 {vdd/2}
Rref vrs vref 1k
Vip vip 0 dc {vdd/2} sin({vdd/2} {amp/4} {f0} 0 0 0)
Vin vin 0 dc {vdd/2} sin({vdd/2} {-amp/4} {f0} 0 0 0)
Rinp vip inp 1k
Rinn vin inn 1k
Iib ibm 0 5u
Rib ibm 0 20e6
Rfa fa 0 1e12
Rfb fb 0 1e12
Xd vdd 0 inp inn vref p fa fb ibm ddta
Rl p pl {rl}
Vml pl vl 0
Vl vl 0 {vdd/2}
* load current and supply current brought out as voltages (1 V per A) for the deck
Bil il 0 v=i(Vml)
Bis vs 0 v=-i(Vdd)
.ends tdut

X1 i50a s50a tdut amp=50m rl=1k
X2 i50b s50b tdut amp=50m rl=100k
X3 i40a s40a tdut amp=40m rl=1k
X4 i40b s40b tdut amp=40m rl=100k
X5 i50c s50c tdut amp=50m rl=50k
X6 i40c s40c tdut amp=40m rl=50k
.save i50a i50b i40a i40b i50c i40c s40a s40b

.control
set num_threads=1
tran 10n 32u 16u 10n
meas tran idd_a avg s40a from=16u to=32u
meas tran idd_b avg s40b from=16u to=32u
foreach c 50a 50b 40a 40b 50c 40c
  meas tran imax_$c max i$c
  meas tran imin_$c min i$c
end
let idd_ua = idd_a*1e6
let idd_ua_100k = idd_b*1e6
let iout_uapp_50_1k = (imax_50a - imin_50a)*1e6
let iout_uapp_50_100k = (imax_50b - imin_50b)*1e6
let iout_uapp_40_1k = (imax_40a - imin_40a)*1e6
let iout_uapp_40_100k = (imax_40b - imin_40b)*1e6
let iout_uapp_50_50k = (imax_50c - imin_50c)*1e6
let iout_uapp_40_50k = (imax_40c - imin_40c)*1e6
print iout_uapp_50_1k iout_uapp_50_100k iout_uapp_40_1k iout_uapp_40_100k iout_uapp_50_50k iout_uapp_40_50k idd_ua idd_ua_100k
linearize i50a i50b i40a i40b i50c i40c
* Fourier sums over exactly two periods (the last linearized point closes the window, dropped)
let np = length(time) - 1
let tw = time[0,np-1]
foreach c 50a 50b 40a 40b 50c 40c
  let yy0 = i$c
  let yy = yy0[0,np-1]
  let hs = 0
  let k = 1
  while k <= 9
    let ck = mean(yy*cos(2*pi*k*125e3*tw))
    let sk = mean(yy*sin(2*pi*k*125e3*tw))
    if k = 1
      let h1 = sqrt(ck^2 + sk^2)
    else
      let hs = hs + ck^2 + sk^2
    end
    let k = k + 1
  end
  let thd_$c = 100*sqrt(hs)/h1
end
let thd_pct_50_1k = thd_50a
let thd_pct_50_100k = thd_50b
let thd_pct_40_1k = thd_40a
let thd_pct_40_100k = thd_40b
let thd_pct_50_50k = thd_50c
let thd_pct_40_50k = thd_40c
print thd_pct_50_1k thd_pct_50_100k thd_pct_40_1k thd_pct_40_100k thd_pct_50_50k thd_pct_40_50k
.endc
.end
