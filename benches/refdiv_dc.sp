refdiv levels
Vrp vrefp 0 {vrefp}
Vrn vrefn 0 {vrefn}
Xdut vrefp vrefn 0 vcm vcmi vtrp vtrn refdiv
.control
op
echo "vcm_v = $&v(vcm)"
.endc
.end
