* Cherm TIA
.subckt cherm_tia VDD VSS INP INN OUTP OUTN VCM IB
XOTA VDD VSS INP INN OUTP OUTN cms VCM IB cherm_tia_ota
XNET INP INN OUTP OUTN cms VSS cherm_tia_net
.ends cherm_tia
