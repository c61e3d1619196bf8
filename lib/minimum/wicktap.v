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
        (A => Y) = (0.1318:0.1318:0.1318, 0.0638:0.0638:0.0638);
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
        (A => Y) = (0.0853:0.0853:0.0853, 0.0444:0.0444:0.0444);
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
        (A => Y) = (0.0644:0.0644:0.0644, 0.0359:0.0359:0.0359);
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
        (A => Y) = (0.1351:0.1351:0.1351, 0.0943:0.0943:0.0943);
        (B => Y) = (0.1456:0.1456:0.1456, 0.0981:0.0981:0.0981);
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
        (A => Y) = (0.0919:0.0919:0.0919, 0.0662:0.0662:0.0662);
        (B => Y) = (0.1030:0.1030:0.1030, 0.0707:0.0707:0.0707);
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
        (A => Y) = (0.0708:0.0708:0.0708, 0.0473:0.0473:0.0473);
        (B => Y) = (0.0810:0.0810:0.0810, 0.0535:0.0535:0.0535);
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
        (A => Y) = (0.2352:0.2352:0.2352, 0.0660:0.0660:0.0660);
        (B => Y) = (0.2514:0.2514:0.2514, 0.0706:0.0706:0.0706);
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
        (A => Y) = (0.1554:0.1554:0.1554, 0.0483:0.0483:0.0483);
        (B => Y) = (0.1714:0.1714:0.1714, 0.0528:0.0528:0.0528);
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
        (A => Y) = (0.1139:0.1139:0.1139, 0.0393:0.0393:0.0393);
        (B => Y) = (0.1364:0.1364:0.1364, 0.0438:0.0438:0.0438);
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
        (A1 => Y) = (0.2824:0.2824:0.2824, 0.1063:0.1063:0.1063);
        (A2 => Y) = (0.2835:0.2835:0.2835, 0.1115:0.1115:0.1115);
        (B1 => Y) = (0.2595:0.2595:0.2595, 0.0673:0.0673:0.0673);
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
        (A1 => Y) = (0.1820:0.1820:0.1820, 0.0721:0.0721:0.0721);
        (A2 => Y) = (0.1959:0.1959:0.1959, 0.0768:0.0768:0.0768);
        (B1 => Y) = (0.1706:0.1706:0.1706, 0.0471:0.0471:0.0471);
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
        (A1 => Y) = (0.1350:0.1350:0.1350, 0.0558:0.0558:0.0558);
        (A2 => Y) = (0.1570:0.1570:0.1570, 0.0616:0.0616:0.0616);
        (B1 => Y) = (0.1306:0.1306:0.1306, 0.0381:0.0381:0.0381);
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
        (A1 => Y) = (0.2832:0.2832:0.2832, 0.1162:0.1162:0.1162);
        (A2 => Y) = (0.2663:0.2663:0.2663, 0.1012:0.1012:0.1012);
        (B1 => Y) = (0.1377:0.1377:0.1377, 0.1092:0.1092:0.1092);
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
        (A1 => Y) = (0.1947:0.1947:0.1947, 0.0817:0.0817:0.0817);
        (A2 => Y) = (0.1776:0.1776:0.1776, 0.0761:0.0761:0.0761);
        (B1 => Y) = (0.0902:0.0902:0.0902, 0.0721:0.0721:0.0721);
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
        (A1 => Y) = (0.1524:0.1524:0.1524, 0.0676:0.0676:0.0676);
        (A2 => Y) = (0.1335:0.1335:0.1335, 0.0597:0.0597:0.0597);
        (B1 => Y) = (0.0696:0.0696:0.0696, 0.0575:0.0575:0.0575);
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

