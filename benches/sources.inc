* supplies, pin sources and loads shared by the skarn_afe benches
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}

* each pin's source: 50 kohm in parallel with 2 pF
rsrcp inp 0 50k
csrcp inp 0 2p
rsrcn inn 0 50k
csrcn inn 0 2p

cloadp outp 0 1p
cloadn outn 0 1p
