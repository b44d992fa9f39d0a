* the other front-end cells, ports only, for the bench's front-end reader
.subckt rx_term padp padn ctap vcc vss
.ends
.subckt preamp inp inn ctap mute outp outn vbn vcc vss
.ends
.subckt offset_dac tp tn d0 d1 d2 d3 d4 d5 vbn vbp vcc vss
.ends
