# Device sizes of Naklin's LNA, in um. The layouts read this file, and tests/sizes.test
# holds the hand-written SPICE of each cell equal to it.
#
# First cut from the hand numbers of the architecture (Bias, Budgets): Mm carries 1.6 mA
# at gm/ID near 7, Mex is sized for g3 cancellation near VGS = 0.40 V, Mcg matches Mm.
# `naklin size` will replace these figures.

# lna_gm
set size(Mm.w)   1.8
set size(Mm.l)   0.13
set size(Mm.nf)  16
set size(Mex.w)  1.8
set size(Mex.l)  0.13
set size(Mex.nf) 4

# lna_cg
set size(Mcg.w)  1.8
set size(Mcg.l)  0.13
set size(Mcg.nf) 16
set size(Rsub.w) 0.5
set size(Rsub.l) 9.6
