* three parallel PMOS units, one drawn with drain and source swapped, beside a unit of
* another length, an NMOS on other nets and a MIM unit
.subckt core VDDA VSS PB CM T
X0 CM PB VDDA VDDA sg13_lv_pmos ad=0.34p pd=2.68u as=0.19p ps=1.38u w=1u l=10u
X1 T T VSS VSS sg13_lv_nmos ad=0.1p pd=1.2u as=0.1p ps=1.2u w=0.3u l=0.13u
X2 VDDA PB CM VDDA sg13_lv_pmos ad=0.19p pd=1.38u as=0.52p ps=3.98u w=1u l=10u
X3 CM PB VDDA VDDA sg13_lv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=10u m=2
X4 CM PB VDDA VDDA sg13_lv_pmos ad=0.34p pd=2.68u as=0.19p ps=1.38u w=1u l=4u
X5 T VSS cap_cmim l=9.1u w=9.1u
C0 T VSS 1.5f
.ends core
