* An inverting cell of the fixture library, with its ports in an order unlike its Liberty
.SUBCKT fixture_inv Y A
+ VDD VSS
*.PININFO Y:O A:I VDD:B VSS:B
.ENDS
