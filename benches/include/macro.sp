* every channel at the code that the deck sets with .param code
* each bit is tied to VDDD or VSS, so the code inputs draw their current from the logic supply
.param code_bit0={code-2*floor(code/2)} code_bit1={floor(code/2)-2*floor(code/4)}
.param code_bit2={floor(code/4)-2*floor(code/8)} code_bit3={floor(code/8)-2*floor(code/16)}
.param code_bit4={floor(code/16)-2*floor(code/32)}
rcode_high0 vddd code_bit0 {1+1e15*(1-code_bit0)}
rcode_low0 code_bit0 0 {1+1e15*code_bit0}
rcode_high1 vddd code_bit1 {1+1e15*(1-code_bit1)}
rcode_low1 code_bit1 0 {1+1e15*code_bit1}
rcode_high2 vddd code_bit2 {1+1e15*(1-code_bit2)}
rcode_low2 code_bit2 0 {1+1e15*code_bit2}
rcode_high3 vddd code_bit3 {1+1e15*(1-code_bit3)}
rcode_low3 code_bit3 0 {1+1e15*code_bit3}
rcode_high4 vddd code_bit4 {1+1e15*(1-code_bit4)}
rcode_low4 code_bit4 0 {1+1e15*code_bit4}
rcode_x0 code_bit0 code_x0 1k
rcode_x1 code_bit1 code_x1 1k
rcode_x2 code_bit2 code_x2 1k
rcode_x3 code_bit3 code_x3 1k
rcode_x4 code_bit4 code_x4 1k
rcode_y0 code_bit0 code_y0 1k
rcode_y1 code_bit1 code_y1 1k
rcode_y2 code_bit2 code_y2 1k
rcode_y3 code_bit3 code_y3 1k
rcode_y4 code_bit4 code_y4 1k
rcode_pw0 code_bit0 code_pw0 1k
rcode_pw1 code_bit1 code_pw1 1k
rcode_pw2 code_bit2 code_pw2 1k
rcode_pw3 code_bit3 code_pw3 1k
rcode_pw4 code_bit4 code_pw4 1k
rcode_hys0 code_bit0 code_hys0 1k
rcode_hys1 code_bit1 code_hys1 1k
rcode_hys2 code_bit2 code_hys2 1k
rcode_hys3 code_bit3 code_hys3 1k
rcode_hys4 code_bit4 code_hys4 1k

* the macro
xdut vdda vddd 0 pd clk code_x0 code_x1 code_x2 code_x3 code_x4 code_y0 code_y1
+ code_y2 code_y3 code_y4 code_pw0 code_pw1 code_pw2 code_pw3 code_pw4 code_hys0 code_hys1 code_hys2 code_hys3
+ code_hys4 start ready dly_out x0 x1 x2 x3 x4 x5 x6 x7
+ y0 y1 y2 y3 y4 y5 y6 y7 p0 p1 p2 p3
+ p4 p5 p6 p7 h0 h1 h2 h3 h4 h5 h6 h7
+ vtop vbot silretinabias
cwire_vtop vtop 0 200f
cwire_vbot vbot 0 200f

* column load: the 4 x 4 diode, 127 pixel devices and wire
* no mismatch is drawn here, so each string of four carries the four parallel strings as m=4
.subckt column tap pix vss
xd1 tap tap d2 vss sg13_lv_nmos w=0.15u l=20u m=4 as=0.045p ad=0.045p ps=0.9u pd=0.9u
xd2 d2 tap d3 vss sg13_lv_nmos w=0.15u l=20u m=4 as=0.045p ad=0.045p ps=0.9u pd=0.9u
xd3 d3 tap d4 vss sg13_lv_nmos w=0.15u l=20u m=4 as=0.045p ad=0.045p ps=0.9u pd=0.9u
xd4 d4 tap vss vss sg13_lv_nmos w=0.15u l=20u m=4 as=0.045p ad=0.045p ps=0.9u pd=0.9u
vmeter pix drain 0
xpixels drain tap vss vss sg13_lv_nmos w=0.15u l=20u m=127 as=0.045p ad=0.045p ps=0.9u pd=0.9u
cwire_column tap vss 0.3p
.ends column

vpix pix 0 {vdd/2}
xcol_x0 x0 pix 0 column
xcol_x1 x1 pix 0 column
xcol_x2 x2 pix 0 column
xcol_x3 x3 pix 0 column
xcol_x4 x4 pix 0 column
xcol_x5 x5 pix 0 column
xcol_x6 x6 pix 0 column
xcol_x7 x7 pix 0 column
xcol_y0 y0 pix 0 column
xcol_y1 y1 pix 0 column
xcol_y2 y2 pix 0 column
xcol_y3 y3 pix 0 column
xcol_y4 y4 pix 0 column
xcol_y5 y5 pix 0 column
xcol_y6 y6 pix 0 column
xcol_y7 y7 pix 0 column
xcol_p0 p0 pix 0 column
xcol_p1 p1 pix 0 column
xcol_p2 p2 pix 0 column
xcol_p3 p3 pix 0 column
xcol_p4 p4 pix 0 column
xcol_p5 p5 pix 0 column
xcol_p6 p6 pix 0 column
xcol_p7 p7 pix 0 column
xcol_h0 h0 pix 0 column
xcol_h1 h1 pix 0 column
xcol_h2 h2 pix 0 column
xcol_h3 h3 pix 0 column
xcol_h4 h4 pix 0 column
xcol_h5 h5 pix 0 column
xcol_h6 h6 pix 0 column
xcol_h7 h7 pix 0 column

