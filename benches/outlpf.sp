* outlpf.sp   pole of each output low-pass side and their difference
* ---------------------------------------------------------------------------
* The low-pass is driven differentially from VDD/2 + 0.3 V by ideal sources
* and loads each output with the channel's 10 pF. pole_khz is the -3 dB
* point of each side and is printed once for each, so both are judged.
.param cm = {vdd / 2 + 0.3}

Vinp  inp 0 dc {cm} ac 1
Vinn  inn 0 dc {cm} ac 1 180

Xdut  inp inn outp outn 0 outlpf
Clp   outp 0 10p
Cln   outn 0 10p

.options reltol=1e-6

.control
set num_threads=1
save v(outp) v(outn)
ac dec 2000 20k 500k

let pole_p = -1
let pole_n = -1
meas ac pole_p when vdb(outp)=-3.0103 fall=1
meas ac pole_n when vdb(outn)=-3.0103 fall=1

if (pole_p > 0) & (pole_n > 0)
  let pole_p_khz = pole_p / 1e3
  let pole_n_khz = pole_n / 1e3
  let pole_split_khz = pole_p_khz - pole_n_khz
  let pole_khz = pole_p_khz
  print pole_khz
  let pole_khz = pole_n_khz
  print pole_khz
  print pole_split_khz pole_p_khz pole_n_khz
else
  echo "outlpf: an output never fell 3 dB between 20 and 500 kHz, no figures"
end
.endc
.end
