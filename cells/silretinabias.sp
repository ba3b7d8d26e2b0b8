.subckt silretinabias VDDA VDDD VSS PD CLK
+ CODE_X0 CODE_X1 CODE_X2 CODE_X3 CODE_X4
+ CODE_Y0 CODE_Y1 CODE_Y2 CODE_Y3 CODE_Y4
+ CODE_PW0 CODE_PW1 CODE_PW2 CODE_PW3 CODE_PW4
+ CODE_HYS0 CODE_HYS1 CODE_HYS2 CODE_HYS3 CODE_HYS4
+ START READY DLY_OUT
+ TAP_X0 TAP_X1 TAP_X2 TAP_X3 TAP_X4 TAP_X5 TAP_X6 TAP_X7
+ TAP_Y0 TAP_Y1 TAP_Y2 TAP_Y3 TAP_Y4 TAP_Y5 TAP_Y6 TAP_Y7
+ TAP_PW0 TAP_PW1 TAP_PW2 TAP_PW3 TAP_PW4 TAP_PW5 TAP_PW6 TAP_PW7
+ TAP_HYS0 TAP_HYS1 TAP_HYS2 TAP_HYS3 TAP_HYS4 TAP_HYS5 TAP_HYS6 TAP_HYS7
+ VTOP VBOT

* power-down and header
* the PD shifter alone sits on the unswitched rail, so the others draw nothing from VDDA while off
* Only the header gate and the pdb clamps need the VDDA level. The nmos clamps of the cells take PD itself,
* so the gate current of their 70 um2, about 0.4 ua when fast and hot, is drawn from the PD driver and not
* from VDDA. The shifted nets carry names of their own, because ngspice folds case and pd would be PD.
xls_pd PD pd_analog pdb_analog VDDA VDDD VSS lshift
xheader VDDA vsw pd_analog header
cwire_pd PD VSS 500f
cwire_pd_analog pd_analog VSS 20f
cwire_pdb pdb_analog VSS 100f

* reference and start-up
xref vsw VSS PD pdb_analog pb pc la la ref
xstartup vsw VSS PD pdb_analog pb pc la alive startup
xrising vsw VSS VDDA PD pb ready_analog rising rising
cwire_pb pb VSS 200f
cwire_pc pc VSS 200f

* sequencer
xls_alive alive alive_d alive_db VDDD vsw VSS lshift
xls_rising rising rising_d rising_db VDDD vsw VSS lshift
xls_ready READY ready_analog ready_analogb vsw VDDD VSS lshift
xseq CLK PD alive_d rising_d CODE_X0 CODE_X1 CODE_X2 CODE_X3 CODE_X4 CODE_Y0 CODE_Y1 CODE_Y2 CODE_Y3 CODE_Y4
+ CODE_PW0 CODE_PW1 CODE_PW2 CODE_PW3 CODE_PW4 CODE_HYS0 CODE_HYS1 CODE_HYS2 CODE_HYS3 CODE_HYS4
+ clamp_d boost_d READY VDDD VSS seq
xls_clamp clamp_d clamp clampb vsw VDDD VSS lshift
xls_boost boost_d boost boostb vsw VDDD VSS lshift
xls_start START start_analog startb vsw VDDD VSS lshift

* code shifters
xls_x0 CODE_X0 bx0 bbx0 vsw VDDD VSS lshift
xls_x1 CODE_X1 bx1 bbx1 vsw VDDD VSS lshift
xls_x2 CODE_X2 bx2 bbx2 vsw VDDD VSS lshift
xls_x3 CODE_X3 bx3 bbx3 vsw VDDD VSS lshift
xls_x4 CODE_X4 bx4 bbx4 vsw VDDD VSS lshift
xls_y0 CODE_Y0 by0 bby0 vsw VDDD VSS lshift
xls_y1 CODE_Y1 by1 bby1 vsw VDDD VSS lshift
xls_y2 CODE_Y2 by2 bby2 vsw VDDD VSS lshift
xls_y3 CODE_Y3 by3 bby3 vsw VDDD VSS lshift
xls_y4 CODE_Y4 by4 bby4 vsw VDDD VSS lshift
xls_pw0 CODE_PW0 bp0 bbp0 vsw VDDD VSS lshift
xls_pw1 CODE_PW1 bp1 bbp1 vsw VDDD VSS lshift
xls_pw2 CODE_PW2 bp2 bbp2 vsw VDDD VSS lshift
xls_pw3 CODE_PW3 bp3 bbp3 vsw VDDD VSS lshift
xls_pw4 CODE_PW4 bp4 bbp4 vsw VDDD VSS lshift
xls_h0 CODE_HYS0 bh0 bbh0 vsw VDDD VSS lshift
xls_h1 CODE_HYS1 bh1 bbh1 vsw VDDD VSS lshift
xls_h2 CODE_HYS2 bh2 bbh2 vsw VDDD VSS lshift
xls_h3 CODE_HYS3 bh3 bbh3 vsw VDDD VSS lshift
xls_h4 CODE_HYS4 bh4 bbh4 vsw VDDD VSS lshift

* channel dacs
xdac_x vsw VSS pb pc bx0 bx1 bx2 bx3 bx4 bbx0 bbx1 bbx2 bbx3 bbx4 PD dx dac5
xdac_y vsw VSS pb pc by0 by1 by2 by3 by4 bby0 bby1 bby2 bby3 bby4 PD dy dac5
xdac_pw vsw VSS pb pc bp0 bp1 bp2 bp3 bp4 bbp0 bbp1 bbp2 bbp3 bbp4 PD dp dac5
xdac_hys vsw VSS pb pc bh0 bh1 bh2 bh3 bh4 bbh0 bbh1 bbh2 bbh3 bbh4 PD dh dac5

* distribution
* the Y and PW replica outputs are tied to ground, where they carry no current, because only
* the X and HYS channels have a replica load
xdist_x vsw VSS dx pb pc PD lx0 lx1 lx2 lx3 lx4 lx5 lx6 lx7 lxr dist
xdist_y vsw VSS dy pb pc PD ly0 ly1 ly2 ly3 ly4 ly5 ly6 ly7 VSS dist
xdist_pw vsw VSS dp pb pc PD lp0 lp1 lp2 lp3 lp4 lp5 lp6 lp7 VSS dist
xdist_hys vsw VSS dh pb pc PD lh0 lh1 lh2 lh3 lh4 lh5 lh6 lh7 lhr dist

* line wires to the array edge
cwire_lx0 lx0 VSS 150f
cwire_lx1 lx1 VSS 150f
cwire_lx2 lx2 VSS 150f
cwire_lx3 lx3 VSS 150f
cwire_lx4 lx4 VSS 150f
cwire_lx5 lx5 VSS 150f
cwire_lx6 lx6 VSS 150f
cwire_lx7 lx7 VSS 150f
cwire_ly0 ly0 VSS 150f
cwire_ly1 ly1 VSS 150f
cwire_ly2 ly2 VSS 150f
cwire_ly3 ly3 VSS 150f
cwire_ly4 ly4 VSS 150f
cwire_ly5 ly5 VSS 150f
cwire_ly6 ly6 VSS 150f
cwire_ly7 ly7 VSS 150f
cwire_lp0 lp0 VSS 150f
cwire_lp1 lp1 VSS 150f
cwire_lp2 lp2 VSS 150f
cwire_lp3 lp3 VSS 150f
cwire_lp4 lp4 VSS 150f
cwire_lp5 lp5 VSS 150f
cwire_lp6 lp6 VSS 150f
cwire_lp7 lp7 VSS 150f
cwire_lh0 lh0 VSS 150f
cwire_lh1 lh1 VSS 150f
cwire_lh2 lh2 VSS 150f
cwire_lh3 lh3 VSS 150f
cwire_lh4 lh4 VSS 150f
cwire_lh5 lh5 VSS 150f
cwire_lh6 lh6 VSS 150f
cwire_lh7 lh7 VSS 150f
cwire_lxr lxr VSS 50f
cwire_lhr lhr VSS 50f

* column receivers
xrx_x0 vsw VSS lx0 pb pc clamp clampb boost boostb PD TAP_X0 rx
xrx_x1 vsw VSS lx1 pb pc clamp clampb boost boostb PD TAP_X1 rx
xrx_x2 vsw VSS lx2 pb pc clamp clampb boost boostb PD TAP_X2 rx
xrx_x3 vsw VSS lx3 pb pc clamp clampb boost boostb PD TAP_X3 rx
xrx_x4 vsw VSS lx4 pb pc clamp clampb boost boostb PD TAP_X4 rx
xrx_x5 vsw VSS lx5 pb pc clamp clampb boost boostb PD TAP_X5 rx
xrx_x6 vsw VSS lx6 pb pc clamp clampb boost boostb PD TAP_X6 rx
xrx_x7 vsw VSS lx7 pb pc clamp clampb boost boostb PD TAP_X7 rx
xrx_y0 vsw VSS ly0 pb pc clamp clampb boost boostb PD TAP_Y0 rx
xrx_y1 vsw VSS ly1 pb pc clamp clampb boost boostb PD TAP_Y1 rx
xrx_y2 vsw VSS ly2 pb pc clamp clampb boost boostb PD TAP_Y2 rx
xrx_y3 vsw VSS ly3 pb pc clamp clampb boost boostb PD TAP_Y3 rx
xrx_y4 vsw VSS ly4 pb pc clamp clampb boost boostb PD TAP_Y4 rx
xrx_y5 vsw VSS ly5 pb pc clamp clampb boost boostb PD TAP_Y5 rx
xrx_y6 vsw VSS ly6 pb pc clamp clampb boost boostb PD TAP_Y6 rx
xrx_y7 vsw VSS ly7 pb pc clamp clampb boost boostb PD TAP_Y7 rx
xrx_p0 vsw VSS lp0 pb pc clamp clampb boost boostb PD TAP_PW0 rx
xrx_p1 vsw VSS lp1 pb pc clamp clampb boost boostb PD TAP_PW1 rx
xrx_p2 vsw VSS lp2 pb pc clamp clampb boost boostb PD TAP_PW2 rx
xrx_p3 vsw VSS lp3 pb pc clamp clampb boost boostb PD TAP_PW3 rx
xrx_p4 vsw VSS lp4 pb pc clamp clampb boost boostb PD TAP_PW4 rx
xrx_p5 vsw VSS lp5 pb pc clamp clampb boost boostb PD TAP_PW5 rx
xrx_p6 vsw VSS lp6 pb pc clamp clampb boost boostb PD TAP_PW6 rx
xrx_p7 vsw VSS lp7 pb pc clamp clampb boost boostb PD TAP_PW7 rx
xrx_h0 vsw VSS lh0 pb pc clamp clampb boost boostb PD TAP_HYS0 rx
xrx_h1 vsw VSS lh1 pb pc clamp clampb boost boostb PD TAP_HYS1 rx
xrx_h2 vsw VSS lh2 pb pc clamp clampb boost boostb PD TAP_HYS2 rx
xrx_h3 vsw VSS lh3 pb pc clamp clampb boost boostb PD TAP_HYS3 rx
xrx_h4 vsw VSS lh4 pb pc clamp clampb boost boostb PD TAP_HYS4 rx
xrx_h5 vsw VSS lh5 pb pc clamp clampb boost boostb PD TAP_HYS5 rx
xrx_h6 vsw VSS lh6 pb pc clamp clampb boost boostb PD TAP_HYS6 rx
xrx_h7 vsw VSS lh7 pb pc clamp clampb boost boostb PD TAP_HYS7 rx

* replica receivers
xrx_xr vsw VSS lxr pb pc clamp clampb boost boostb PD tap_xr rx
xrx_hr vsw VSS lhr pb pc clamp clampb boost boostb PD tap_hr rx

* swing and replica pixel
xswing vsw VSS pb pc VTOP VBOT swing
xrdly vsw VSS tap_xr VTOP startb clampb dly dlyb vc rdly
xcist vsw VSS vc VBOT pb pc tap_hr dly dlyb cist
xls_dly dly DLY_OUT dly_outb VDDD vsw VSS lshift
cwire_vtop VTOP VSS 100f
cwire_vbot VBOT VSS 100f

.ends silretinabias
