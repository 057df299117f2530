* HARLEV power-down current
.param trel=10u vcm=0.8
.include fixture.inc
VAMP AMP 0 630

* PD stays high for the whole run; the first microsecond is left for the
* operating point's charges to settle.
.save i(vdda) i(vddd)
.control
tran 1n 2u 0 10n
meas tran idda avg i(vdda) from=1u to=2u
meas tran iddd avg i(vddd) from=1u to=2u
let analog = -idda * 1e6
let digital = -iddd * 1e6
echo "idda_ua = $&analog"
echo "iddd_ua = $&digital"
.endc
.end
