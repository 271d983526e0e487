* Made-up three-state buffer whose *.PININFO entry has no direction
.subckt tribuf A EN PAD MODE VPWR VGND
*.PININFO A:I EN PAD:B
.ends
