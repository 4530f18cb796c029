Spiral test cell spiral_ls, series branch at 10 GHz (written by benches/spiral_decks.sh from spiral.sp)
Xdut la lb 0 spiral_ls

* PORTS
vla la 0 dc 0 ac 1
vlb lb 0 dc 0

.control
* SWEEP
ac lin 1 10g 10g

* FIGURES
* With lb shorted, -1/Y21 is v(la)/i(vlb), the series branch alone, so the capacitances to substrate drop out.
let z_series = v(la)/i(vlb)
let l_nh = imag(z_series)/(2*pi*real(frequency))*1e9
let q = imag(z_series)/real(z_series)
print l_nh
print q
.endc

.end
