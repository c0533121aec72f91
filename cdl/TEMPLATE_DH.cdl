.SUBCKT TEMPLATE_DH VDD VDDH VSS
*.PININFO VDD:B VDDH:B VSS:B
.ENDS
