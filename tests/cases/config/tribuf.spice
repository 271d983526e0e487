* Made-up three-state buffer with *.PININFO lines
.subckt tribuf A EN PAD MODE VPWR VGND
*.PININFO A:I EN:I PAD:B
*.PININFO MODE:I VPWR:B VGND:B
.ends
