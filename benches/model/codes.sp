
* x code 16
vhigh high 0 {vdd}
rx4 high bx4 1k
rxb0 high bbx0 1k
rxb1 high bbx1 1k
rxb2 high bbx2 1k
rxb3 high bbx3 1k
rx0 bx0 0 1k
rx1 bx1 0 1k
rx2 bx2 0 1k
rx3 bx3 0 1k
rxb4 bbx4 0 1k
cwire_bx0 bx0 0 100f
cwire_bx1 bx1 0 100f
cwire_bx2 bx2 0 100f
cwire_bx3 bx3 0 100f
cwire_bx4 bx4 0 100f
cwire_bbx0 bbx0 0 100f
cwire_bbx1 bbx1 0 100f
cwire_bbx2 bbx2 0 100f
cwire_bbx3 bbx3 0 100f
cwire_bbx4 bbx4 0 100f
