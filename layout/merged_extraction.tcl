# the netlist that the macro's benches simulate: capacitance only, as signoff extracts it, but
# with couplings under 0.2 fF left out, since ngspice's run time grows far faster than the
# element count
# every finger stays its own instance, because copies under one m= share a single mismatch
# draw in ngspice. The Makefile joins the selector's fingers, too many to run one by one, into
# nf devices afterwards.
proc merged_extraction {cell folder} {
    cd $folder
    cellname rename $cell ${cell}_cells
    flatten $cell
    load $cell
    extract do local
    ext2spice lvs
    ext2spice hierarchy off
    ext2spice subcircuit top on
    ext2spice cthresh 0.2
    ext2spice merge none
    extract no resistance
    extract do aliases
    extract all
    ext2spice -o $cell.spice
}
