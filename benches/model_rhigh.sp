* the bias resistor's device alone: its .noise against 4kTR, since a silent model would hide the bias noise

ibias 0 top dc 100n ac 1
xr top 0 0 rhigh w=0.5e-6 l=228e-6 m=1 b=0

.option sparse
.control
set num_threads=1
op
let r_ohm = v(top) / 100n
echo "rhigh_r_ohm = $&r_ohm"
set r_ohm = $&r_ohm
noise v(top) ibias lin 3 1e5 1.1e5 1
setplot noise1
let expected = 4 * 1.380649e-23 * {temp_k} * $r_ohm
let rhigh_noise_ratio = onoise_spectrum[0] * onoise_spectrum[0] / expected
echo "rhigh_noise_ratio = $&rhigh_noise_ratio"
.endc
