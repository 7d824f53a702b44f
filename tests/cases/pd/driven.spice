* power-down stand-in for ota_classab whose every node is driven
*
* Node hold sits between two reverse-biased diodes and on 1 MOhm to VDD, which drives it whatever
* the diodes' leakage and gmin. Rload draws iload from VDD.
.subckt ota_classab VDD VSS INP INN OUTP OUTN VCM IBIAS PHI1 PHI2 BOOST PD
.param iload=0.95e-9
.model leaky d (is=1e-14)
.model tight d (is=1e-20)
Dup hold VDD leaky
Ddown VSS hold tight
Rhold hold VDD 1meg
Rload VDD VSS {3.3 / iload}
Routp OUTP VCM 1meg
Routn OUTN VCM 1meg
Rbias IBIAS VSS 1meg
.ends
