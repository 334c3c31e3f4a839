* kahtra ldo_psrr: ripple rejection from V_IN to VREG and VREG's output noise, 1 nF and 10 uA
.param vdd=0.6 vdd_t=1.2

vin VIN 0 dc 1.0 ac 1
xldo VIN VREG VIN 0 kahtra_ldo
cload VREG 0 1n
rload VREG 0 90k

.option abstol=1e-15

* rejection at the pump's clock and at a tenth of it; the noise is the .noise estimate
* from 10 Hz to 100 kHz at VREG, whose total ngspice gives in V rms
.control
ac dec 20 10 100meg
let rejection = -db(v(vreg))
meas ac psrr_10k_db find rejection at=10k
meas ac psrr_1m_db find rejection at=1meg
let frequency = real(frequency)
set wr_singlescale
set wr_vecnames
wrdata ldo_psrr.txt rejection
noise v(vreg) vin dec 20 10 100k 1
setplot noise2
let noise_uv = onoise_total * 1e6
echo "noise_uv = $&noise_uv"
.endc
.end
