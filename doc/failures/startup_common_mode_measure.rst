Start-up measured on the instantaneous common mode
==================================================

The first start-up bench took the last moment at which any OTA output common mode was more than 20 mV from
VDD/2. The switched-capacitor CMFB and the branch switches step the common mode at every clock edge, so that
moment fell on a switching step at the end of the run in both cases (1.49 us). The bench now averages the
common mode over each clock period and reports the end of the last period that is more than 20 mV off.
