* HARLEV wake-up from a settled power-down
.param trel=0.5u vcm=0.8 amp=40
.include fixture.inc
VAMP AMP 0 {amp}

* Start from the operating point with PD high, which is the state after a long
* power-down. Release once on a rising CLK edge (0.5 us) and once between edges.
.save v(outp) v(outn) v(ready)
.control
set wr_singlescale
* Write times to 17 decimals: steps at a breakpoint can be under 1e-15 s,
* and at the default 10 digits two of them print as one time.
set numdgt=17
set wr_vecnames
foreach level 40 630
  foreach release 0.5e-6 0.6e-6
    alterparam amp = $level
    alterparam trel = $release
    reset
    tran 1n 4.2u 0 5n
    let vd = v(outp) - v(outn)
    set fname = "wake_{$level}_{$release}.txt"
    wrdata $fname vd v(ready)
  end
end
.endc
.end
