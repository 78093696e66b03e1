* afra_th44s_1 with a schematic and no layout, for the library block's spare refusals

.subckt afra_th44s_1 A B C D Z VDD VSS
.ends afra_th44s_1
