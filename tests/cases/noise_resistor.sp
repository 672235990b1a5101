Lone resistor noise
.option num_threads=1

* 10 kOhm with 1.5915 pF gives a 10 MHz pole; the resistor body is named as in the kit's
* poly resistor subcircuits
.subckt body_resistor a b
rbody a b 10k
.ends
Itest 0 out dc 0 ac 1
Xload out 0 body_resistor
Cload out 0 1.5915p

.control
set sqrnoise = false
ac dec 20 1e3 1e9
let transimpedance = mag(v(out))
wrdata transimpedance.txt transimpedance
noise v(out) Itest dec 20 1e3 1e9 1
setplot noise1
wrdata noise_spectrum.txt onoise_spectrum
setplot noise2
print all > noise_devices.txt
.endc
.end
