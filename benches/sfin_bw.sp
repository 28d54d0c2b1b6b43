* sfin_bw: sf_in bandwidth into the tracking varactors at the mid code

* ----------------------------------------------------------------------------
* Supply, bias and code
* ----------------------------------------------------------------------------

vdd   vdd 0 {vdd}
iin   vdd ibi 50n
iout  vdd ibo 50n
ilad  vdd ibl 200n

vt0 t0s 0 0
vt1 t1s 0 0
vt2 t2s 0 0
vt3 t3s 0 {vdd}
rt0 t0s trim0 10k
rt1 t1s trim1 10k
rt2 t2s trim2 10k
rt3 t3s trim3 10k

* ----------------------------------------------------------------------------
* Phases held in p2
* ----------------------------------------------------------------------------
* A1 and B1 track with source and drain low, A2 and B2 sit boosted.

vp2  p2    0 {vdd}
vp2b p2_b  0 0
vp4  p4    0 0
vp4b p4_b  0 {vdd}
vc1b ch1_b 0 0
vc2b ch2_b 0 {vdd}

* ----------------------------------------------------------------------------
* Input
* ----------------------------------------------------------------------------
* The servo sets each input so that its follower output sits at vcm. The 1 F
* hold keeps it out of the AC response.

esp  svp 0 vcm fp 1e3
rsp  svp svpf 1G
csp  svpf 0 1
esm  svm 0 vcm fm 1e3
rsm  svm svmf 1G
csm  svmf 0 1

vap  ips svpf dc 0 ac 1
vam  ims svmf dc 0 ac 0
rip  ips ip 10k
rim  ims im 10k

* ----------------------------------------------------------------------------
* Blocks
* ----------------------------------------------------------------------------

xsfi  ip im fp fm ibi vdd 0 sf_in
xcore fp fm hp hm p2 p2_b p4 p4_b ch1_b ch2_b vdd 0 demod_core
xsfo  hp hm op om ibo vdd 0 sf_out
xlad  trim0 trim1 trim2 trim3 ibl vcm vdd 0 trim_ladder

cop op 0 2p
com om 0 2p

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------

.control
op
let vref = v(vcm)
let vout = v(fp)
echo "sfin_vcm = $&vref"
echo "sfin_out_dc = $&vout"
ac dec 50 100 10meg
let mag = abs(v(fp))
let sfin_gain = mag[0]
let level = sfin_gain/sqrt(2)
meas ac fbw when mag=level fall=1
let sfin_bw_khz = fbw/1k
print sfin_gain sfin_bw_khz
.endc

.end
