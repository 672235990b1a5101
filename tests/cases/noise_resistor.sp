Lone resistor noise
.option num_threads=1

* 10 kOhm with 1.5915 pF gives a 10 MHz pole
Itest 0 out dc 0 ac 1
Rload out 0 10k
Cload out 0 1.5915p

.control
set sqrnoise = false
ac dec 20 1e3 1e9
let transimpedance = mag(v(out))
wrdata transimpedance.txt transimpedance
noise v(out) Itest dec 20 1e3 1e9
setplot noise1
wrdata noise_spectrum.txt onoise_spectrum
.endc
.end
