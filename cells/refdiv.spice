* refdiv: rhigh reference string
.subckt refdiv vrefp vrefn vss vcm vcmi vtrp vtrn
* 16 equal units of 18.75 kOhm, 0.4 V / 300 kOhm = 1.33 uA
* 1 um wide, 13.8 squares; the two units between vtrn and vtrp are 27.6 um2 for step matching
XR1  vrefn n1   vss rhigh w=1u l=13.8u
XR2  n1    vcmi vss rhigh w=1u l=13.8u
XR3  vcmi  n3   vss rhigh w=1u l=13.8u
XR4  n3    n4   vss rhigh w=1u l=13.8u
XR5  n4    n5   vss rhigh w=1u l=13.8u
XR6  n5    n6   vss rhigh w=1u l=13.8u
XR7  n6    vtrn vss rhigh w=1u l=13.8u
XR8  vtrn  vcm  vss rhigh w=1u l=13.8u
XR9  vcm   vtrp vss rhigh w=1u l=13.8u
XR10 vtrp  n10  vss rhigh w=1u l=13.8u
XR11 n10   n11  vss rhigh w=1u l=13.8u
XR12 n11   n12  vss rhigh w=1u l=13.8u
XR13 n12   n13  vss rhigh w=1u l=13.8u
XR14 n13   n14  vss rhigh w=1u l=13.8u
XR15 n14   n15  vss rhigh w=1u l=13.8u
XR16 n15   vrefp vss rhigh w=1u l=13.8u
.ends refdiv
