* NMOS switch

.subckt hq_nsw A B EN VSS
xmn A EN B VSS sg13_lv_nmos w=6u l=0.2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ 0.2u has the least Ron at VCMI, 6u keeps 3x margin on 1 kohm
.ends hq_nsw
