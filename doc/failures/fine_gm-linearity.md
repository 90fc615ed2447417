# fine_gm: gain loss and clipping

Body effect in the input followers left only 84% of vp - vmid across R_g, so the
transconductance was 1/3.9 kohm instead of 1/3.2 kohm (tt, schematic, design deck
build/currents/fine_gm/dc.sp). The followers now sit in their own isolated p-wells with
the body tied to the source, and their length went from 0.5 to 1 um to cut the Vds
dependence. The effective resistance is now about 5% above the poly value.

With I0 set to 50 uA the output clipped at zero when vp fell more than I0 * R_g below
vmid. I0 follows the beta multiplier, which gives 34 uA at ss and -40 C, so the linear
range ended at -115 mV there. I0 is now 70 uA at tt (about 47 uA at ss and -40 C) and the
bias's ibase output dropped from 115 to 95 uA, so I_base + I0 is unchanged at 165 uA.
