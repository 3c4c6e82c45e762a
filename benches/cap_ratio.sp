cap_s1 ratio of Cs to Cf on each side, as the MDAC connects the array

* top plates on ac-grounded summing nodes, bottom plates held by their own sources
xcap sump sp_bot sump fp_bot sumn sn_bot sumn fn_bot 0 cap_s1
vsump sump 0 dc 0
vsumn sumn 0 dc 0
vsp sp_bot 0 dc 0 ac 0
vfp fp_bot 0 dc 0 ac 0
vsn sn_bot 0 dc 0 ac 0
vfn fn_bot 0 dc 0 ac 0

.control
set num_threads=1

* one run per bottom plate, the others held at ac ground; each result is kept as a variable,
* since every ac run starts a new plot
alter @vsp[acmag] = 1
ac lin 1 1meg 1meg
let farads = abs(imag(i(vsump))) / (2 * pi * 1meg)
set cs_p = $&farads
alter @vsp[acmag] = 0
alter @vfp[acmag] = 1
ac lin 1 1meg 1meg
let farads = abs(imag(i(vsump))) / (2 * pi * 1meg)
set cf_p = $&farads
alter @vfp[acmag] = 0
alter @vsn[acmag] = 1
ac lin 1 1meg 1meg
let farads = abs(imag(i(vsumn))) / (2 * pi * 1meg)
set cs_n = $&farads
alter @vsn[acmag] = 0
alter @vfn[acmag] = 1
ac lin 1 1meg 1meg
let farads = abs(imag(i(vsumn))) / (2 * pi * 1meg)
set cf_n = $&farads

let cs_p_ff = 1e15 * $cs_p
let cf_p_ff = 1e15 * $cf_p
let cs_n_ff = 1e15 * $cs_n
let cf_n_ff = 1e15 * $cf_n
let error_p = 100 * (cs_p_ff / cf_p_ff - 1)
let error_n = 100 * (cs_n_ff / cf_n_ff - 1)
echo "cs_p_ff = $&cs_p_ff"
echo "cf_p_ff = $&cf_p_ff"
echo "cs_n_ff = $&cs_n_ff"
echo "cf_n_ff = $&cf_n_ff"
echo "ratio_error_pct = $&error_p"
echo "ratio_error_pct = $&error_n"
.endc
.end
