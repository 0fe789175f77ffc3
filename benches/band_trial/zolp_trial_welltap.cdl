* ------------------------------------------------------------------------------
* zolp_trial_welltap.cdl  Tap with its substrate tie in its own PWell
* ------------------------------------------------------------------------------
.SUBCKT zolp_trial_welltap VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
