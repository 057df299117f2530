* HARLEV VGA, main and auxiliary chains

.subckt harlev_vga VDDA VSS INP INN OUTP OUTN AINP AINN AOUTP AOUTN VCTRL VCM PD NB
X1 VDDA VSS INP INN M1P M1N AINP AINN A1P A1N VCTRL VCM PD NB harlev_vga_stage1
X2 VDDA VSS M1P M1N OUTP OUTN A1P A1N AOUTP AOUTN VCTRL VCM PD NB harlev_vga_stage2

* interstage wires
CWM1P M1P VSS 15f
CWM1N M1N VSS 15f
CWA1P A1P VSS 5f
CWA1N A1N VSS 5f
.ends harlev_vga
