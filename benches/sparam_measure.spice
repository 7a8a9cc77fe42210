* S-parameters from 1 to 110 GHz: S21 and S11 at 60 GHz, Rollett K and mu
.control
sp lin 219 1e9 110e9

* gain and match at 60 GHz
let s21db = db(s_2_1)
let s11db = db(s_1_1)
meas sp s21_db find s21db at=60e9
meas sp s11_db find s11db at=60e9

* Rollett K and mu from the S-parameters
let delta = s_1_1*s_2_2 - s_1_2*s_2_1
let loop = mag(s_1_2*s_2_1)
let k = (1 - mag(s_1_1)^2 - mag(s_2_2)^2 + mag(delta)^2)/(2*loop)
let s11conj = real(s_1_1) - j(imag(s_1_1))
let mu = (1 - mag(s_1_1)^2)/(mag(s_2_2 - delta*s11conj) + loop)
let k_real = real(k)
wrdata sparam.txt s21db s11db k_real
let k_min = vecmin(k_real)
let mu_min = vecmin(real(mu))
print k_min mu_min

* where mu is lowest, and its lowest above 10 GHz, clear of the DC blocks
let mu_real = real(mu)
let mu_high = mu_real
let mu_index = 0
let point = 0
while point < length(mu_real)
  if mu_real[point] < mu_real[mu_index]
    let mu_index = point
  end
  if real(frequency[point]) < 10e9
    let mu_high[point] = 1e3
  end
  let point = point + 1
end
let mu_min_ghz = real(frequency[mu_index])/1e9
let mu_min_above_10ghz = vecmin(mu_high)
print mu_min_ghz mu_min_above_10ghz
.endc
