.include ../cells/load_cs.spice
.include ../cells/peak_det.spice
.include ../cells/xco_ref.spice

* CROSS-COUPLED OSCILLATOR
* with the BFO's load stage and detector on its tank; vfeed reads its tank current
ibx vdd ibiasx 20u
rbx vdd ibiasx 1meg
vfeed vdd feedx 0
xxco a b junction feedx ibiasx xco_en code4 code3 code2 code1 code0 vdd 0 xco_ref npair={npair} wfinger={wfinger} lfeed={lfeed}
xloadx a b mxa mxb vdd 0 load_cs
xdetx a b vref zero holdx repx ibiasx vdd 0 peak_det
ckx xco_en a 1f
