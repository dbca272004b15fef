* ilo_ring, Magic's extraction with parallel fingers merged, written by make ring-merged LAYOUT_OUT=layout
.subckt ilo_ring injp injn ibias p0 p1 p2 p3 p4 p5 p6 p7 vdd vss
X0 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.145 as=0.2175 pd=1.29 ps=1.935 m=4
X1 p0 injn si0 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=1
X2 p0 p4 snl0 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=1
X3 p1 p5 snl1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=1
X4 p1 vss si1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=1
X5 p2 p6 snl2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=1
X6 p2 vss si2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=1
X7 p3 p7 snl3 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=1
X8 p3 vss si3 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=1
X9 p4 p7 sn0 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
X10 p5 p0 sn1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
X11 p6 p1 sn2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
X12 p7 p2 sn3 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
X13 si0 nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.145 as=0.1933333333 pd=1.29 ps=1.72 m=6
X14 si2 nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.145 as=0.1933333333 pd=1.29 ps=1.72 m=6
X15 si4 injp p4 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=1
X16 si4 nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.145 as=0.1933333333 pd=1.29 ps=1.72 m=6
X17 si5 vss p5 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=1
X18 si6 nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.145 as=0.1933333333 pd=1.29 ps=1.72 m=6
X19 si6 vss p6 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=1
X20 si7 vss p7 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=1
X21 sn0 p3 p0 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
X22 sn1 nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.1657142857 as=0.1657142857 pd=1.474285714 ps=1.474285714 m=7
X23 sn1 p4 p1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
X24 sn2 nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.1657142857 as=0.1657142857 pd=1.474285714 ps=1.474285714 m=7
X25 sn2 p5 p2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
X26 sn3 p6 p3 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
X27 snl0 nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.145 as=0.1933333333 pd=1.29 ps=1.72 m=6
X28 snl2 nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.145 as=0.1933333333 pd=1.29 ps=1.72 m=6
X29 snl4 nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.145 as=0.1933333333 pd=1.29 ps=1.72 m=6
X30 snl4 p0 p4 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=1
X31 snl5 p1 p5 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=1
X32 snl6 nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.145 as=0.1933333333 pd=1.29 ps=1.72 m=6
X33 snl6 p2 p6 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=1
X34 snl7 p3 p7 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=1
X35 vss nbias si1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.1933333333 as=0.145 pd=1.72 ps=1.29 m=6
X36 vss nbias si3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.1933333333 as=0.145 pd=1.72 ps=1.29 m=6
X37 vss nbias si5 vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.1933333333 as=0.145 pd=1.72 ps=1.29 m=6
X38 vss nbias si7 vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.1933333333 as=0.145 pd=1.72 ps=1.29 m=6
X39 vss nbias sn0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.1657142857 as=0.1657142857 pd=1.474285714 ps=1.474285714 m=7
X40 vss nbias sn3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.1657142857 as=0.1657142857 pd=1.474285714 ps=1.474285714 m=7
X41 vss nbias snl1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.1933333333 as=0.145 pd=1.72 ps=1.29 m=6
X42 vss nbias snl3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.1933333333 as=0.145 pd=1.72 ps=1.29 m=6
X43 vss nbias snl5 vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.1933333333 as=0.145 pd=1.72 ps=1.29 m=6
X44 vss nbias snl7 vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.1933333333 as=0.145 pd=1.72 ps=1.29 m=6
X45 ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.4266666667 as=0.4266666667 pd=3.093333333 ps=3.093333333 m=3
X46 p0 p4 spl0 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=1
X47 p1 p5 spl1 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=1
X48 p2 p6 spl2 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=1
X49 p3 p7 spl3 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=1
X50 p4 p7 sp0 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1
X51 p5 p0 sp1 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1
X52 p6 p1 sp2 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1
X53 p7 p2 sp3 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1
X54 sp0 p3 p0 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1
X55 sp1 ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.3714285714 as=0.3714285714 pd=2.657142857 ps=2.657142857 m=7
X56 sp1 p4 p1 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1
X57 sp2 p5 p2 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1
X58 sp3 p6 p3 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1
X59 spl2 ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.33 as=0.4266666667 pd=2.33 ps=3.093333333 m=6
X60 spl4 p0 p4 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=1
X61 spl5 ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.33 as=0.4266666667 pd=2.33 ps=3.093333333 m=6
X62 spl5 p1 p5 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=1
X63 spl6 ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.33 as=0.4266666667 pd=2.33 ps=3.093333333 m=6
X64 spl6 p2 p6 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=1
X65 spl7 p3 p7 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=1
X66 vdd ibias nbias vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.475 as=0.33 pd=3.475 ps=2.33 m=4
X67 vdd ibias sp0 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.3714285714 as=0.3714285714 pd=2.657142857 ps=2.657142857 m=7
X68 vdd ibias sp2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.3714285714 as=0.3714285714 pd=2.657142857 ps=2.657142857 m=7
X69 vdd ibias sp3 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.3714285714 as=0.3714285714 pd=2.657142857 ps=2.657142857 m=7
X70 vdd ibias spl0 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.4266666667 as=0.33 pd=3.093333333 ps=2.33 m=6
X71 vdd ibias spl1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.4266666667 as=0.33 pd=3.093333333 ps=2.33 m=6
X72 vdd ibias spl3 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.4266666667 as=0.33 pd=3.093333333 ps=2.33 m=6
X73 vdd ibias spl4 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.4266666667 as=0.33 pd=3.093333333 ps=2.33 m=6
X74 vdd ibias spl7 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.4266666667 as=0.33 pd=3.093333333 ps=2.33 m=6
C0 ibias nbias 8.3466e-16
C1 ibias p0 6.19e-17
C2 ibias p1 6.184e-17
C3 ibias p2 6.187e-17
C4 ibias p3 6.214e-17
C5 ibias p4 6.161e-17
C6 ibias p5 6.164e-17
C7 ibias p6 6.259e-17
C8 ibias p7 6.486e-17
C9 ibias sp0 6.3296e-16
C10 ibias sp1 6.3041e-16
C11 ibias sp2 6.3035e-16
C12 ibias sp3 6.3041e-16
C13 ibias spl0 6.0032e-16
C14 ibias spl1 5.4279e-16
C15 ibias spl2 5.4279e-16
C16 ibias spl3 5.4279e-16
C17 ibias spl4 5.4304e-16
C18 ibias spl5 5.4304e-16
C19 ibias spl6 5.3974e-16
C20 ibias spl7 5.4304e-16
C21 ibias vdd 2.67465e-14
C22 ibias vss 5.9782e-16
C23 injn injp 6.8518e-16
C24 injn nbias 1.0261e-16
C25 injn p0 4.911e-17
C26 injn p4 3.45e-17
C27 injn si0 5.297e-17
C28 injn snl0 1.4e-18
C29 injn vss 4.6765e-16
C30 injp nbias 4.168e-17
C31 injp p0 2.1295e-16
C32 injp p1 1.18e-18
C33 injp p3 3.75e-17
C34 injp p4 2.0324e-16
C35 injp p7 3.745e-17
C36 injp si4 3.918e-17
C37 injp sn0 2.938e-17
C38 injp snl0 1.13e-18
C39 injp snl4 2.5e-18
C40 injp vss 1.48602e-15
C41 nbias p0 1.6829e-16
C42 nbias p1 8.641e-17
C43 nbias p2 8.598e-17
C44 nbias p3 8.557e-17
C45 nbias p4 8.93e-17
C46 nbias p5 8.476e-17
C47 nbias p6 8.484e-17
C48 nbias p7 8.48e-17
C49 nbias si0 5.2604e-16
C50 nbias si1 4.5107e-16
C51 nbias si2 4.5107e-16
C52 nbias si3 4.5107e-16
C53 nbias si4 4.5107e-16
C54 nbias si5 4.5107e-16
C55 nbias si6 4.3952e-16
C56 nbias si7 4.5107e-16
C57 nbias sn0 5.8598e-16
C58 nbias sn1 5.829e-16
C59 nbias sn2 5.8275e-16
C60 nbias sn3 5.829e-16
C61 nbias snl0 4.7777e-16
C62 nbias snl1 4.775e-16
C63 nbias snl2 4.775e-16
C64 nbias snl3 4.775e-16
C65 nbias snl4 4.7391e-16
C66 nbias snl5 4.7391e-16
C67 nbias snl6 4.7329e-16
C68 nbias snl7 4.7391e-16
C69 nbias spl0 2.402e-17
C70 nbias vdd 2.3639e-15
C71 nbias vss 2.67158e-14
C72 p0 p1 1.12104e-15
C73 p0 p2 7.132e-17
C74 p0 p3 4.9835e-16
C75 p0 p4 1.1868e-15
C76 p0 p5 3.1671e-16
C77 p0 p6 7.385e-17
C78 p0 p7 5.1312e-16
C79 p0 si0 2.6473e-16
C80 p0 sn0 3.7706e-16
C81 p0 sn1 4.207e-17
C82 p0 snl0 4.9817e-16
C83 p0 snl1 1.37e-18
C84 p0 snl4 3.559e-17
C85 p0 snl5 2.66e-18
C86 p0 sp0 6.9374e-16
C87 p0 sp1 6.721e-17
C88 p0 spl0 5.2409e-16
C89 p0 spl1 1.95e-18
C90 p0 spl4 5.467e-17
C91 p0 spl5 3.44e-18
C92 p0 vdd 4.5635e-16
C93 p0 vss 2.87073e-15
C94 p1 p2 1.63215e-15
C95 p1 p3 1.8958e-16
C96 p1 p4 3.8574e-16
C97 p1 p5 1.13273e-15
C98 p1 p6 3.3733e-16
C99 p1 p7 2.9384e-16
C100 p1 si1 2.6473e-16
C101 p1 sn1 3.769e-16
C102 p1 sn2 4.19e-17
C103 p1 snl1 4.9816e-16
C104 p1 snl2 1.27e-18
C105 p1 snl5 3.549e-17
C106 p1 snl6 2.37e-18
C107 p1 sp1 6.9374e-16
C108 p1 sp2 6.738e-17
C109 p1 spl1 5.2409e-16
C110 p1 spl2 1.96e-18
C111 p1 spl5 5.466e-17
C112 p1 spl6 3.42e-18
C113 p1 vdd 4.4684e-16
C114 p1 vss 2.07709e-15
C115 p2 p3 1.12022e-15
C116 p2 p4 6.571e-17
C117 p2 p5 4.8814e-16
C118 p2 p6 1.21513e-15
C119 p2 p7 3.8697e-16
C120 p2 si2 2.6486e-16
C121 p2 sn2 3.7682e-16
C122 p2 sn3 4.186e-17
C123 p2 snl2 4.9829e-16
C124 p2 snl3 1.19e-18
C125 p2 snl6 3.546e-17
C126 p2 snl7 2.71e-18
C127 p2 sp2 6.9391e-16
C128 p2 sp3 6.731e-17
C129 p2 spl2 5.2418e-16
C130 p2 spl3 1.98e-18
C131 p2 spl6 5.736e-17
C132 p2 spl7 4.08e-18
C133 p2 vdd 4.5239e-16
C134 p2 vss 1.93389e-15
C135 p3 p4 1.61604e-15
C136 p3 p5 3.1294e-16
C137 p3 p6 3.1603e-16
C138 p3 p7 1.18761e-15
C139 p3 si3 2.6481e-16
C140 p3 sn0 4.174e-17
C141 p3 sn3 3.7676e-16
C142 p3 snl0 2.37e-18
C143 p3 snl3 4.9825e-16
C144 p3 snl4 1.16e-18
C145 p3 snl7 3.539e-17
C146 p3 sp0 6.739e-17
C147 p3 sp3 6.9383e-16
C148 p3 spl0 3.42e-18
C149 p3 spl3 5.2419e-16
C150 p3 spl4 2.01e-18
C151 p3 spl7 5.47e-17
C152 p3 vdd 4.4709e-16
C153 p3 vss 1.81514e-15
C154 p4 p5 1.12049e-15
C155 p4 p6 7.157e-17
C156 p4 p7 5.452e-16
C157 p4 si4 2.6481e-16
C158 p4 sn0 3.8131e-16
C159 p4 sn1 4.184e-17
C160 p4 snl0 3.537e-17
C161 p4 snl1 2.66e-18
C162 p4 snl4 4.9824e-16
C163 p4 snl5 1.14e-18
C164 p4 sp0 7.1306e-16
C165 p4 sp1 6.727e-17
C166 p4 spl0 5.843e-17
C167 p4 spl1 4.15e-18
C168 p4 spl4 5.2426e-16
C169 p4 spl5 2.06e-18
C170 p4 vdd 4.5564e-16
C171 p4 vss 1.74117e-15
C172 p5 p6 1.63524e-15
C173 p5 p7 2.7296e-16
C174 p5 si5 2.6478e-16
C175 p5 sn1 3.8127e-16
C176 p5 sn2 4.178e-17
C177 p5 snl1 3.537e-17
C178 p5 snl2 2.42e-18
C179 p5 snl5 4.9821e-16
C180 p5 snl6 1.08e-18
C181 p5 sp1 7.0492e-16
C182 p5 sp2 6.754e-17
C183 p5 spl1 5.485e-17
C184 p5 spl2 3.66e-18
C185 p5 spl5 5.2434e-16
C186 p5 spl6 1.91e-18
C187 p5 vdd 4.4301e-16
C188 p5 vss 1.81587e-15
C189 p6 p7 1.19663e-15
C190 p6 si6 2.6473e-16
C191 p6 sn2 3.8123e-16
C192 p6 sn3 4.175e-17
C193 p6 snl2 3.538e-17
C194 p6 snl3 2.41e-18
C195 p6 snl6 4.9816e-16
C196 p6 snl7 1.12e-18
C197 p6 sp2 7.2555e-16
C198 p6 sp3 6.788e-17
C199 p6 spl2 6.383e-17
C200 p6 spl3 3.91e-18
C201 p6 spl6 5.2415e-16
C202 p6 spl7 2.42e-18
C203 p6 vdd 5.8642e-16
C204 p6 vss 1.94714e-15
C205 p7 si7 2.6474e-16
C206 p7 sn0 4.154e-17
C207 p7 sn3 3.8122e-16
C208 p7 snl0 1.08e-18
C209 p7 snl3 3.531e-17
C210 p7 snl4 2.38e-18
C211 p7 snl7 4.9818e-16
C212 p7 sp0 8.232e-17
C213 p7 sp1 3.756e-17
C214 p7 sp3 7.4205e-16
C215 p7 spl0 1.91e-18
C216 p7 spl1 1.669e-17
C217 p7 spl3 7.214e-17
C218 p7 spl4 2.009e-17
C219 p7 spl5 1.67e-17
C220 p7 spl7 5.4077e-16
C221 p7 vdd 9.2629e-16
C222 p7 vss 1.66064e-15
C223 si0 si4 3.16e-17
C224 si0 snl0 3.3306e-16
C225 si0 vss 1.80406e-15
C226 si1 si4 1.8235e-16
C227 si1 si5 3.16e-17
C228 si1 snl1 3.3306e-16
C229 si1 snl4 1.31e-18
C230 si1 vss 1.74111e-15
C231 si2 si6 3.16e-17
C232 si2 si7 1.8235e-16
C233 si2 snl2 3.3306e-16
C234 si2 snl7 1.31e-18
C235 si2 vss 1.74166e-15
C236 si3 si5 1.8235e-16
C237 si3 si7 3.16e-17
C238 si3 snl3 3.3306e-16
C239 si3 snl5 1.31e-18
C240 si3 vss 1.74068e-15
C241 si4 sn0 9.06e-18
C242 si4 snl1 1.31e-18
C243 si4 snl4 3.3306e-16
C244 si4 vss 1.6968e-15
C245 si5 sn1 9.06e-18
C246 si5 snl3 1.31e-18
C247 si5 snl5 3.3306e-16
C248 si5 vss 1.73449e-15
C249 si6 sn2 9.06e-18
C250 si6 snl6 3.3306e-16
C251 si6 vss 1.98094e-15
C252 si7 sn3 9.06e-18
C253 si7 snl2 1.31e-18
C254 si7 snl7 3.3306e-16
C255 si7 vss 1.73492e-15
C256 sn0 sn1 2.4e-18
C257 sn0 snl0 9.026e-17
C258 sn0 snl4 1.3366e-16
C259 sn0 sp0 3.02e-18
C260 sn0 vss 1.68324e-15
C261 sn1 sn3 2.4e-18
C262 sn1 snl1 9.026e-17
C263 sn1 snl5 1.3366e-16
C264 sn1 sp1 3.02e-18
C265 sn1 vss 1.70804e-15
C266 sn2 sn3 2.4e-18
C267 sn2 snl2 9.026e-17
C268 sn2 snl6 1.3366e-16
C269 sn2 sp2 3.02e-18
C270 sn2 vss 1.71935e-15
C271 sn3 snl3 9.026e-17
C272 sn3 snl7 1.3366e-16
C273 sn3 sp3 3.02e-18
C274 sn3 vss 1.70804e-15
C275 snl0 snl4 5.877e-17
C276 snl0 spl0 1.51e-18
C277 snl0 vss 1.44904e-15
C278 snl1 snl4 6.18e-18
C279 snl1 snl5 5.877e-17
C280 snl1 spl1 1.51e-18
C281 snl1 vss 1.44343e-15
C282 snl2 snl6 5.877e-17
C283 snl2 snl7 6.18e-18
C284 snl2 spl2 1.51e-18
C285 snl2 vss 1.44374e-15
C286 snl3 snl5 6.18e-18
C287 snl3 snl7 5.877e-17
C288 snl3 spl3 1.51e-18
C289 snl3 vss 1.44307e-15
C290 snl4 spl4 1.51e-18
C291 snl4 vss 1.41737e-15
C292 snl5 spl5 1.51e-18
C293 snl5 vss 1.4187e-15
C294 snl6 spl6 1.51e-18
C295 snl6 vss 1.43111e-15
C296 snl7 spl7 1.51e-18
C297 snl7 vss 1.41902e-15
C298 sp0 sp1 2.14e-18
C299 sp0 spl0 9.576e-17
C300 sp0 spl4 1.3438e-16
C301 sp0 vdd 3.07778e-15
C302 sp1 sp3 2.14e-18
C303 sp1 spl1 9.576e-17
C304 sp1 spl5 1.3438e-16
C305 sp1 vdd 3.07759e-15
C306 sp2 sp3 2.14e-18
C307 sp2 spl2 9.576e-17
C308 sp2 spl6 1.3438e-16
C309 sp2 vdd 3.0479e-15
C310 sp3 spl3 9.576e-17
C311 sp3 spl7 1.3438e-16
C312 sp3 vdd 3.07759e-15
C313 spl0 spl4 9.693e-17
C314 spl0 vdd 2.85151e-15
C315 spl0 vss 3.33e-18
C316 spl1 spl4 1.2877e-16
C317 spl1 spl5 9.693e-17
C318 spl1 vdd 2.82375e-15
C319 spl2 spl6 9.693e-17
C320 spl2 spl7 1.2877e-16
C321 spl2 vdd 2.82532e-15
C322 spl3 spl5 1.2877e-16
C323 spl3 spl7 9.693e-17
C324 spl3 vdd 2.82373e-15
C325 spl4 vdd 2.79988e-15
C326 spl5 vdd 2.79988e-15
C327 spl6 vdd 2.85483e-15
C328 spl6 vss 7.438e-17
C329 spl7 vdd 2.79988e-15
C330 vdd vss 6.65371e-14
.ends ilo_ring
