* HARLEV supply current while regulating
.param trel=0.5u vcm=0.8
.include fixture.inc
VAMP AMP 0 200

.save v(outp) v(outn) i(vdda) i(vddd)
.control
tran 1n 4.5u 0 5n
meas tran idda avg i(vdda) from=4.0u to=4.5u
meas tran iddd avg i(vddd) from=4.0u to=4.5u
let total = -(idda + iddd) * 1e3
echo "idd_ma = $&total"
let analog = -idda * 1e6
echo "idda_active_ua = $&analog"
.endc
.end
