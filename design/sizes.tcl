# Device sizes of Naklin's LNA, in um. The layouts read this file, and tests/sizes.test
# holds the hand-written SPICE of each cell equal to it.
#
# Trial sizes for the layout, taken from the scratch runs of the wide-Mm bias in the
# architecture (Mm 56 fingers, Mex 24 on VSS, Mcg 80). `naklin size` will write this file.

# lna_gm
set size(Mm.w)   1.8
set size(Mm.l)   0.13
set size(Mm.nf)  56
set size(Mex.w)  1.8
set size(Mex.l)  0.13
set size(Mex.nf) 24

# lna_cg
set size(Mcg.w)  1.8
set size(Mcg.l)  0.13
set size(Mcg.nf) 80
set size(Rsub.w) 0.5
set size(Rsub.l) 9.6
