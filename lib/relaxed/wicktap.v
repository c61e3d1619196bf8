// wicktap functional models (generated)
`timescale 1ns / 1ps

`celldefine
module wicktap__tap_1 (
    
`ifdef USE_POWER_PINS
    VGND, VPWR
`endif
);
`ifdef USE_POWER_PINS
    inout VGND, VPWR;
`else
    supply0 VGND;
    supply1 VPWR;
`endif
endmodule
`endcelldefine

`celldefine
module wicktap__tap_2 (
    
`ifdef USE_POWER_PINS
    VGND, VPWR
`endif
);
`ifdef USE_POWER_PINS
    inout VGND, VPWR;
`else
    supply0 VGND;
    supply1 VPWR;
`endif
endmodule
`endcelldefine

`celldefine
module wicktap__tiehi_1 (
    HI
`ifdef USE_POWER_PINS
    , VGND, VNB, VPB, VPWR
`endif
);
    output HI;
`ifdef USE_POWER_PINS
    inout VGND, VNB, VPB, VPWR;
`else
    supply0 VGND;
    supply0 VNB;
    supply1 VPB;
    supply1 VPWR;
`endif
    assign HI = 1'b1;
endmodule
`endcelldefine

`celldefine
module wicktap__tiehi_2 (
    HI
`ifdef USE_POWER_PINS
    , VGND, VNB, VPB, VPWR
`endif
);
    output HI;
`ifdef USE_POWER_PINS
    inout VGND, VNB, VPB, VPWR;
`else
    supply0 VGND;
    supply0 VNB;
    supply1 VPB;
    supply1 VPWR;
`endif
    assign HI = 1'b1;
endmodule
`endcelldefine

`celldefine
module wicktap__tielo_1 (
    LO
`ifdef USE_POWER_PINS
    , VGND, VNB, VPB, VPWR
`endif
);
    output LO;
`ifdef USE_POWER_PINS
    inout VGND, VNB, VPB, VPWR;
`else
    supply0 VGND;
    supply0 VNB;
    supply1 VPB;
    supply1 VPWR;
`endif
    assign LO = 1'b0;
endmodule
`endcelldefine

`celldefine
module wicktap__tielo_2 (
    LO
`ifdef USE_POWER_PINS
    , VGND, VNB, VPB, VPWR
`endif
);
    output LO;
`ifdef USE_POWER_PINS
    inout VGND, VNB, VPB, VPWR;
`else
    supply0 VGND;
    supply0 VNB;
    supply1 VPB;
    supply1 VPWR;
`endif
    assign LO = 1'b0;
endmodule
`endcelldefine

`celldefine
module wicktap__fill_1 (
    
`ifdef USE_POWER_PINS
    VGND, VNB, VPB, VPWR
`endif
);
`ifdef USE_POWER_PINS
    inout VGND, VNB, VPB, VPWR;
`else
    supply0 VGND;
    supply0 VNB;
    supply1 VPB;
    supply1 VPWR;
`endif
endmodule
`endcelldefine

`celldefine
module wicktap__fill_2 (
    
`ifdef USE_POWER_PINS
    VGND, VNB, VPB, VPWR
`endif
);
`ifdef USE_POWER_PINS
    inout VGND, VNB, VPB, VPWR;
`else
    supply0 VGND;
    supply0 VNB;
    supply1 VPB;
    supply1 VPWR;
`endif
endmodule
`endcelldefine

`celldefine
module wicktap__fill_4 (
    
`ifdef USE_POWER_PINS
    VGND, VNB, VPB, VPWR
`endif
);
`ifdef USE_POWER_PINS
    inout VGND, VNB, VPB, VPWR;
`else
    supply0 VGND;
    supply0 VNB;
    supply1 VPB;
    supply1 VPWR;
`endif
endmodule
`endcelldefine

`celldefine
module wicktap__fill_8 (
    
`ifdef USE_POWER_PINS
    VGND, VNB, VPB, VPWR
`endif
);
`ifdef USE_POWER_PINS
    inout VGND, VNB, VPB, VPWR;
`else
    supply0 VGND;
    supply0 VNB;
    supply1 VPB;
    supply1 VPWR;
`endif
endmodule
`endcelldefine

`celldefine
module wicktap__inv_1 (
    A, Y
`ifdef USE_POWER_PINS
    , VGND, VNB, VPB, VPWR
`endif
);
    input A;
    output Y;
`ifdef USE_POWER_PINS
    inout VGND, VNB, VPB, VPWR;
`else
    supply0 VGND;
    supply0 VNB;
    supply1 VPB;
    supply1 VPWR;
`endif
    assign Y = ~A;
    specify
        (A => Y) = (0.1229:0.1229:0.1229, 0.0622:0.0622:0.0622);
    endspecify
endmodule
`endcelldefine

`celldefine
module wicktap__inv_2 (
    A, Y
`ifdef USE_POWER_PINS
    , VGND, VNB, VPB, VPWR
`endif
);
    input A;
    output Y;
`ifdef USE_POWER_PINS
    inout VGND, VNB, VPB, VPWR;
`else
    supply0 VGND;
    supply0 VNB;
    supply1 VPB;
    supply1 VPWR;
`endif
    assign Y = ~A;
    specify
        (A => Y) = (0.0873:0.0873:0.0873, 0.0463:0.0463:0.0463);
    endspecify
endmodule
`endcelldefine

`celldefine
module wicktap__inv_4 (
    A, Y
`ifdef USE_POWER_PINS
    , VGND, VNB, VPB, VPWR
`endif
);
    input A;
    output Y;
`ifdef USE_POWER_PINS
    inout VGND, VNB, VPB, VPWR;
`else
    supply0 VGND;
    supply0 VNB;
    supply1 VPB;
    supply1 VPWR;
`endif
    assign Y = ~A;
    specify
        (A => Y) = (0.0627:0.0627:0.0627, 0.0348:0.0348:0.0348);
    endspecify
endmodule
`endcelldefine

`celldefine
module wicktap__nand2_1 (
    A, B, Y
`ifdef USE_POWER_PINS
    , VGND, VNB, VPB, VPWR
`endif
);
    input A;
    input B;
    output Y;
`ifdef USE_POWER_PINS
    inout VGND, VNB, VPB, VPWR;
`else
    supply0 VGND;
    supply0 VNB;
    supply1 VPB;
    supply1 VPWR;
`endif
    assign Y = ~(A & B);
    specify
        (A => Y) = (0.1323:0.1323:0.1323, 0.0948:0.0948:0.0948);
        (B => Y) = (0.1421:0.1421:0.1421, 0.0983:0.0983:0.0983);
    endspecify
endmodule
`endcelldefine

`celldefine
module wicktap__nand2_2 (
    A, B, Y
`ifdef USE_POWER_PINS
    , VGND, VNB, VPB, VPWR
`endif
);
    input A;
    input B;
    output Y;
`ifdef USE_POWER_PINS
    inout VGND, VNB, VPB, VPWR;
`else
    supply0 VGND;
    supply0 VNB;
    supply1 VPB;
    supply1 VPWR;
`endif
    assign Y = ~(A & B);
    specify
        (A => Y) = (0.0888:0.0888:0.0888, 0.0613:0.0613:0.0613);
        (B => Y) = (0.0958:0.0958:0.0958, 0.0661:0.0661:0.0661);
    endspecify
endmodule
`endcelldefine

`celldefine
module wicktap__nand2_4 (
    A, B, Y
`ifdef USE_POWER_PINS
    , VGND, VNB, VPB, VPWR
`endif
);
    input A;
    input B;
    output Y;
`ifdef USE_POWER_PINS
    inout VGND, VNB, VPB, VPWR;
`else
    supply0 VGND;
    supply0 VNB;
    supply1 VPB;
    supply1 VPWR;
`endif
    assign Y = ~(A & B);
    specify
        (A => Y) = (0.0684:0.0684:0.0684, 0.0474:0.0474:0.0474);
        (B => Y) = (0.0786:0.0786:0.0786, 0.0539:0.0539:0.0539);
    endspecify
endmodule
`endcelldefine

`celldefine
module wicktap__nor2_1 (
    A, B, Y
`ifdef USE_POWER_PINS
    , VGND, VNB, VPB, VPWR
`endif
);
    input A;
    input B;
    output Y;
`ifdef USE_POWER_PINS
    inout VGND, VNB, VPB, VPWR;
`else
    supply0 VGND;
    supply0 VNB;
    supply1 VPB;
    supply1 VPWR;
`endif
    assign Y = ~(A | B);
    specify
        (A => Y) = (0.2219:0.2219:0.2219, 0.0642:0.0642:0.0642);
        (B => Y) = (0.2365:0.2365:0.2365, 0.0686:0.0686:0.0686);
    endspecify
endmodule
`endcelldefine

`celldefine
module wicktap__nor2_2 (
    A, B, Y
`ifdef USE_POWER_PINS
    , VGND, VNB, VPB, VPWR
`endif
);
    input A;
    input B;
    output Y;
`ifdef USE_POWER_PINS
    inout VGND, VNB, VPB, VPWR;
`else
    supply0 VGND;
    supply0 VNB;
    supply1 VPB;
    supply1 VPWR;
`endif
    assign Y = ~(A | B);
    specify
        (A => Y) = (0.1502:0.1502:0.1502, 0.0484:0.0484:0.0484);
        (B => Y) = (0.1721:0.1721:0.1721, 0.0538:0.0538:0.0538);
    endspecify
endmodule
`endcelldefine

`celldefine
module wicktap__nor2_4 (
    A, B, Y
`ifdef USE_POWER_PINS
    , VGND, VNB, VPB, VPWR
`endif
);
    input A;
    input B;
    output Y;
`ifdef USE_POWER_PINS
    inout VGND, VNB, VPB, VPWR;
`else
    supply0 VGND;
    supply0 VNB;
    supply1 VPB;
    supply1 VPWR;
`endif
    assign Y = ~(A | B);
    specify
        (A => Y) = (0.0995:0.0995:0.0995, 0.0374:0.0374:0.0374);
        (B => Y) = (0.1181:0.1181:0.1181, 0.0416:0.0416:0.0416);
    endspecify
endmodule
`endcelldefine

`celldefine
module wicktap__aoi21_1 (
    A1, A2, B1, Y
`ifdef USE_POWER_PINS
    , VGND, VNB, VPB, VPWR
`endif
);
    input A1;
    input A2;
    input B1;
    output Y;
`ifdef USE_POWER_PINS
    inout VGND, VNB, VPB, VPWR;
`else
    supply0 VGND;
    supply0 VNB;
    supply1 VPB;
    supply1 VPWR;
`endif
    assign Y = ~((A1 & A2) | B1);
    specify
        (A1 => Y) = (0.2508:0.2508:0.2508, 0.1044:0.1044:0.1044);
        (A2 => Y) = (0.2837:0.2837:0.2837, 0.1083:0.1083:0.1083);
        (B1 => Y) = (0.2603:0.2603:0.2603, 0.0655:0.0655:0.0655);
    endspecify
endmodule
`endcelldefine

`celldefine
module wicktap__aoi21_2 (
    A1, A2, B1, Y
`ifdef USE_POWER_PINS
    , VGND, VNB, VPB, VPWR
`endif
);
    input A1;
    input A2;
    input B1;
    output Y;
`ifdef USE_POWER_PINS
    inout VGND, VNB, VPB, VPWR;
`else
    supply0 VGND;
    supply0 VNB;
    supply1 VPB;
    supply1 VPWR;
`endif
    assign Y = ~((A1 & A2) | B1);
    specify
        (A1 => Y) = (0.1719:0.1719:0.1719, 0.0718:0.0718:0.0718);
        (A2 => Y) = (0.1894:0.1894:0.1894, 0.0767:0.0767:0.0767);
        (B1 => Y) = (0.1637:0.1637:0.1637, 0.0464:0.0464:0.0464);
    endspecify
endmodule
`endcelldefine

`celldefine
module wicktap__aoi21_4 (
    A1, A2, B1, Y
`ifdef USE_POWER_PINS
    , VGND, VNB, VPB, VPWR
`endif
);
    input A1;
    input A2;
    input B1;
    output Y;
`ifdef USE_POWER_PINS
    inout VGND, VNB, VPB, VPWR;
`else
    supply0 VGND;
    supply0 VNB;
    supply1 VPB;
    supply1 VPWR;
`endif
    assign Y = ~((A1 & A2) | B1);
    specify
        (A1 => Y) = (0.1289:0.1289:0.1289, 0.0558:0.0558:0.0558);
        (A2 => Y) = (0.1508:0.1508:0.1508, 0.0615:0.0615:0.0615);
        (B1 => Y) = (0.1242:0.1242:0.1242, 0.0378:0.0378:0.0378);
    endspecify
endmodule
`endcelldefine

`celldefine
module wicktap__oai21_1 (
    A1, A2, B1, Y
`ifdef USE_POWER_PINS
    , VGND, VNB, VPB, VPWR
`endif
);
    input A1;
    input A2;
    input B1;
    output Y;
`ifdef USE_POWER_PINS
    inout VGND, VNB, VPB, VPWR;
`else
    supply0 VGND;
    supply0 VNB;
    supply1 VPB;
    supply1 VPWR;
`endif
    assign Y = ~((A1 | A2) & B1);
    specify
        (A1 => Y) = (0.2906:0.2906:0.2906, 0.1157:0.1157:0.1157);
        (A2 => Y) = (0.2734:0.2734:0.2734, 0.1092:0.1092:0.1092);
        (B1 => Y) = (0.1336:0.1336:0.1336, 0.1052:0.1052:0.1052);
    endspecify
endmodule
`endcelldefine

`celldefine
module wicktap__oai21_2 (
    A1, A2, B1, Y
`ifdef USE_POWER_PINS
    , VGND, VNB, VPB, VPWR
`endif
);
    input A1;
    input A2;
    input B1;
    output Y;
`ifdef USE_POWER_PINS
    inout VGND, VNB, VPB, VPWR;
`else
    supply0 VGND;
    supply0 VNB;
    supply1 VPB;
    supply1 VPWR;
`endif
    assign Y = ~((A1 | A2) & B1);
    specify
        (A1 => Y) = (0.1946:0.1946:0.1946, 0.0822:0.0822:0.0822);
        (A2 => Y) = (0.1783:0.1783:0.1783, 0.0753:0.0753:0.0753);
        (B1 => Y) = (0.0872:0.0872:0.0872, 0.0711:0.0711:0.0711);
    endspecify
endmodule
`endcelldefine

`celldefine
module wicktap__oai21_4 (
    A1, A2, B1, Y
`ifdef USE_POWER_PINS
    , VGND, VNB, VPB, VPWR
`endif
);
    input A1;
    input A2;
    input B1;
    output Y;
`ifdef USE_POWER_PINS
    inout VGND, VNB, VPB, VPWR;
`else
    supply0 VGND;
    supply0 VNB;
    supply1 VPB;
    supply1 VPWR;
`endif
    assign Y = ~((A1 | A2) & B1);
    specify
        (A1 => Y) = (0.1520:0.1520:0.1520, 0.0673:0.0673:0.0673);
        (A2 => Y) = (0.1342:0.1342:0.1342, 0.0593:0.0593:0.0593);
        (B1 => Y) = (0.0670:0.0670:0.0670, 0.0559:0.0559:0.0559);
    endspecify
endmodule
`endcelldefine

`celldefine
module wicktap__spare_1 (
    INV_Y, NAND2_Y, NOR2_Y
`ifdef USE_POWER_PINS
    , VGND, VNB, VPB, VPWR
`endif
);
    output INV_Y;
    output NAND2_Y;
    output NOR2_Y;
`ifdef USE_POWER_PINS
    inout VGND, VNB, VPB, VPWR;
`else
    supply0 VGND;
    supply0 VNB;
    supply1 VPB;
    supply1 VPWR;
`endif
    // inputs are tied low inside the cell: every spare output sits at 1
    assign INV_Y = 1'b1;
    assign NAND2_Y = 1'b1;
    assign NOR2_Y = 1'b1;
endmodule
`endcelldefine

`celldefine
module wicktap__decap_3 (
    
`ifdef USE_POWER_PINS
    VGND, VNB, VPB, VPWR
`endif
);
`ifdef USE_POWER_PINS
    inout VGND, VNB, VPB, VPWR;
`else
    supply0 VGND;
    supply0 VNB;
    supply1 VPB;
    supply1 VPWR;
`endif
endmodule
`endcelldefine

`celldefine
module wicktap__decap_4 (
    
`ifdef USE_POWER_PINS
    VGND, VNB, VPB, VPWR
`endif
);
`ifdef USE_POWER_PINS
    inout VGND, VNB, VPB, VPWR;
`else
    supply0 VGND;
    supply0 VNB;
    supply1 VPB;
    supply1 VPWR;
`endif
endmodule
`endcelldefine

`celldefine
module wicktap__decap_5 (
    
`ifdef USE_POWER_PINS
    VGND, VNB, VPB, VPWR
`endif
);
`ifdef USE_POWER_PINS
    inout VGND, VNB, VPB, VPWR;
`else
    supply0 VGND;
    supply0 VNB;
    supply1 VPB;
    supply1 VPWR;
`endif
endmodule
`endcelldefine

`celldefine
module wicktap__decap_6 (
    
`ifdef USE_POWER_PINS
    VGND, VNB, VPB, VPWR
`endif
);
`ifdef USE_POWER_PINS
    inout VGND, VNB, VPB, VPWR;
`else
    supply0 VGND;
    supply0 VNB;
    supply1 VPB;
    supply1 VPWR;
`endif
endmodule
`endcelldefine

`celldefine
module wicktap__decap_7 (
    
`ifdef USE_POWER_PINS
    VGND, VNB, VPB, VPWR
`endif
);
`ifdef USE_POWER_PINS
    inout VGND, VNB, VPB, VPWR;
`else
    supply0 VGND;
    supply0 VNB;
    supply1 VPB;
    supply1 VPWR;
`endif
endmodule
`endcelldefine

`celldefine
module wicktap__decap_8 (
    
`ifdef USE_POWER_PINS
    VGND, VNB, VPB, VPWR
`endif
);
`ifdef USE_POWER_PINS
    inout VGND, VNB, VPB, VPWR;
`else
    supply0 VGND;
    supply0 VNB;
    supply1 VPB;
    supply1 VPWR;
`endif
endmodule
`endcelldefine

`celldefine
module wicktap__decap_9 (
    
`ifdef USE_POWER_PINS
    VGND, VNB, VPB, VPWR
`endif
);
`ifdef USE_POWER_PINS
    inout VGND, VNB, VPB, VPWR;
`else
    supply0 VGND;
    supply0 VNB;
    supply1 VPB;
    supply1 VPWR;
`endif
endmodule
`endcelldefine

`celldefine
module wicktap__decap_10 (
    
`ifdef USE_POWER_PINS
    VGND, VNB, VPB, VPWR
`endif
);
`ifdef USE_POWER_PINS
    inout VGND, VNB, VPB, VPWR;
`else
    supply0 VGND;
    supply0 VNB;
    supply1 VPB;
    supply1 VPWR;
`endif
endmodule
`endcelldefine

`celldefine
module wicktap__decap_11 (
    
`ifdef USE_POWER_PINS
    VGND, VNB, VPB, VPWR
`endif
);
`ifdef USE_POWER_PINS
    inout VGND, VNB, VPB, VPWR;
`else
    supply0 VGND;
    supply0 VNB;
    supply1 VPB;
    supply1 VPWR;
`endif
endmodule
`endcelldefine

`celldefine
module wicktap__decap_12 (
    
`ifdef USE_POWER_PINS
    VGND, VNB, VPB, VPWR
`endif
);
`ifdef USE_POWER_PINS
    inout VGND, VNB, VPB, VPWR;
`else
    supply0 VGND;
    supply0 VNB;
    supply1 VPB;
    supply1 VPWR;
`endif
endmodule
`endcelldefine

`celldefine
module wicktap__diode_1 (
    DIODE
`ifdef USE_POWER_PINS
    , VGND, VNB, VPB, VPWR
`endif
);
    input DIODE;
`ifdef USE_POWER_PINS
    inout VGND, VNB, VPB, VPWR;
`else
    supply0 VGND;
    supply0 VNB;
    supply1 VPB;
    supply1 VPWR;
`endif
endmodule
`endcelldefine

`celldefine
module wicktap__diode_2 (
    DIODE
`ifdef USE_POWER_PINS
    , VGND, VNB, VPB, VPWR
`endif
);
    input DIODE;
`ifdef USE_POWER_PINS
    inout VGND, VNB, VPB, VPWR;
`else
    supply0 VGND;
    supply0 VNB;
    supply1 VPB;
    supply1 VPWR;
`endif
endmodule
`endcelldefine

`celldefine
module wicktap__diode_4 (
    DIODE
`ifdef USE_POWER_PINS
    , VGND, VNB, VPB, VPWR
`endif
);
    input DIODE;
`ifdef USE_POWER_PINS
    inout VGND, VNB, VPB, VPWR;
`else
    supply0 VGND;
    supply0 VNB;
    supply1 VPB;
    supply1 VPWR;
`endif
endmodule
`endcelldefine

`celldefine
module wicktap__diode_8 (
    DIODE
`ifdef USE_POWER_PINS
    , VGND, VNB, VPB, VPWR
`endif
);
    input DIODE;
`ifdef USE_POWER_PINS
    inout VGND, VNB, VPB, VPWR;
`else
    supply0 VGND;
    supply0 VNB;
    supply1 VPB;
    supply1 VPWR;
`endif
endmodule
`endcelldefine

