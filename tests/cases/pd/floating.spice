* power-down stand-in for ota_classab with a node that floats
*
* Node hold sits between two reverse-biased diodes alone. With the default gmin of 1e-12 S across
* each diode it sits near VDD / 2, and with gmin 1e-15 S the leakage of 1e-14 A of Dup, ten times
* gmin at 1 V, pulls it towards VDD, so it moves by far more than 10 mV.
.subckt ota_classab VDD VSS INP INN OUTP OUTN VCM IBIAS PHI1 PHI2 BOOST PD
.model leaky d (is=1e-14)
.model tight d (is=1e-20)
Dup hold VDD leaky
Ddown VSS hold tight
Routp OUTP VCM 1meg
Routn OUTN VCM 1meg
Rbias IBIAS VSS 1meg
.ends
