* bias_start.sp   Bias lines under a supply and ibias ramp

vdd     vdd      0      pwl(0 0 100u {vdd})
iib     0        ibias  pwl(0 0 100u 100n)
rlad    ib_lad   0      4.5meg
rsfi    ib_sfin  0      10meg
rsfo    ib_sfout 0      10meg

xbias   ibias ib_sfin ib_sfout ib_lad vbn vbp vbc vdd 0 bias

.control
save v(vbn) v(vbp) v(vbc) v(ib_lad)
tran 1u 1m 0 2u
meas tran vbn_end find v(vbn) at=1m
meas tran vbp_end find v(vbp) at=1m
meas tran vbc_end find v(vbc) at=1m
meas tran vbn_200u find v(vbn) at=200u
meas tran vbp_200u find v(vbp) at=200u
meas tran vbc_200u find v(vbc) at=200u
let vbn_err_mv = 1e3*abs(vbn_end - vbn_200u)
let vbp_err_mv = 1e3*abs(vbp_end - vbp_200u)
let vbc_err_mv = 1e3*abs(vbc_end - vbc_200u)
print vbn_err_mv vbp_err_mv vbc_err_mv
.endc
.end
