+ W=1 L=1
.subckt top A
.ends top
