// wicktap functional models (generated)
`timescale 1ns / 1ps

`celldefine
module wicktap__tap_1 (
    
`ifdef USE_POWER_PINS
    VPWR, VGND, VPB, VNB
`endif
);
`ifdef USE_POWER_PINS
    inout VPWR, VGND, VPB, VNB;
`else
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB;
    supply0 VNB;
`endif
endmodule
`endcelldefine

`celldefine
module wicktap__tap_2 (
    
`ifdef USE_POWER_PINS
    VPWR, VGND, VPB, VNB
`endif
);
`ifdef USE_POWER_PINS
    inout VPWR, VGND, VPB, VNB;
`else
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB;
    supply0 VNB;
`endif
endmodule
`endcelldefine

`celldefine
module wicktap__tiehi_1 (
    HI
`ifdef USE_POWER_PINS
    , VPWR, VGND, VPB, VNB
`endif
);
    output HI;
`ifdef USE_POWER_PINS
    inout VPWR, VGND, VPB, VNB;
`else
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB;
    supply0 VNB;
`endif
    assign HI = 1'b1;
endmodule
`endcelldefine

`celldefine
module wicktap__tiehi_2 (
    HI
`ifdef USE_POWER_PINS
    , VPWR, VGND, VPB, VNB
`endif
);
    output HI;
`ifdef USE_POWER_PINS
    inout VPWR, VGND, VPB, VNB;
`else
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB;
    supply0 VNB;
`endif
    assign HI = 1'b1;
endmodule
`endcelldefine

`celldefine
module wicktap__tielo_1 (
    LO
`ifdef USE_POWER_PINS
    , VPWR, VGND, VPB, VNB
`endif
);
    output LO;
`ifdef USE_POWER_PINS
    inout VPWR, VGND, VPB, VNB;
`else
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB;
    supply0 VNB;
`endif
    assign LO = 1'b0;
endmodule
`endcelldefine

`celldefine
module wicktap__tielo_2 (
    LO
`ifdef USE_POWER_PINS
    , VPWR, VGND, VPB, VNB
`endif
);
    output LO;
`ifdef USE_POWER_PINS
    inout VPWR, VGND, VPB, VNB;
`else
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB;
    supply0 VNB;
`endif
    assign LO = 1'b0;
endmodule
`endcelldefine

`celldefine
module wicktap__fill_1 (
    
`ifdef USE_POWER_PINS
    VPWR, VGND, VPB, VNB
`endif
);
`ifdef USE_POWER_PINS
    inout VPWR, VGND, VPB, VNB;
`else
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB;
    supply0 VNB;
`endif
endmodule
`endcelldefine

`celldefine
module wicktap__fill_2 (
    
`ifdef USE_POWER_PINS
    VPWR, VGND, VPB, VNB
`endif
);
`ifdef USE_POWER_PINS
    inout VPWR, VGND, VPB, VNB;
`else
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB;
    supply0 VNB;
`endif
endmodule
`endcelldefine

`celldefine
module wicktap__fill_4 (
    
`ifdef USE_POWER_PINS
    VPWR, VGND, VPB, VNB
`endif
);
`ifdef USE_POWER_PINS
    inout VPWR, VGND, VPB, VNB;
`else
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB;
    supply0 VNB;
`endif
endmodule
`endcelldefine

`celldefine
module wicktap__fill_8 (
    
`ifdef USE_POWER_PINS
    VPWR, VGND, VPB, VNB
`endif
);
`ifdef USE_POWER_PINS
    inout VPWR, VGND, VPB, VNB;
`else
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB;
    supply0 VNB;
`endif
endmodule
`endcelldefine

`celldefine
module wicktap__inv_1 (
    Y, A
`ifdef USE_POWER_PINS
    , VPWR, VGND, VPB, VNB
`endif
);
    output Y;
    input A;
`ifdef USE_POWER_PINS
    inout VPWR, VGND, VPB, VNB;
`else
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB;
    supply0 VNB;
`endif
    assign Y = ~A;
    specify
        (A => Y) = (0.1329:0.1329:0.1329, 0.0643:0.0643:0.0643);
    endspecify
endmodule
`endcelldefine

`celldefine
module wicktap__inv_2 (
    Y, A
`ifdef USE_POWER_PINS
    , VPWR, VGND, VPB, VNB
`endif
);
    output Y;
    input A;
`ifdef USE_POWER_PINS
    inout VPWR, VGND, VPB, VNB;
`else
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB;
    supply0 VNB;
`endif
    assign Y = ~A;
    specify
        (A => Y) = (0.0863:0.0863:0.0863, 0.0449:0.0449:0.0449);
    endspecify
endmodule
`endcelldefine

`celldefine
module wicktap__inv_4 (
    Y, A
`ifdef USE_POWER_PINS
    , VPWR, VGND, VPB, VNB
`endif
);
    output Y;
    input A;
`ifdef USE_POWER_PINS
    inout VPWR, VGND, VPB, VNB;
`else
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB;
    supply0 VNB;
`endif
    assign Y = ~A;
    specify
        (A => Y) = (0.0657:0.0657:0.0657, 0.0365:0.0365:0.0365);
    endspecify
endmodule
`endcelldefine

`celldefine
module wicktap__nand2_1 (
    Y, A, B
`ifdef USE_POWER_PINS
    , VPWR, VGND, VPB, VNB
`endif
);
    output Y;
    input A;
    input B;
`ifdef USE_POWER_PINS
    inout VPWR, VGND, VPB, VNB;
`else
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB;
    supply0 VNB;
`endif
    assign Y = ~(A & B);
    specify
        (A => Y) = (0.1389:0.1389:0.1389, 0.0940:0.0940:0.0940);
        (B => Y) = (0.1509:0.1509:0.1509, 0.0988:0.0988:0.0988);
    endspecify
endmodule
`endcelldefine

`celldefine
module wicktap__nand2_2 (
    Y, A, B
`ifdef USE_POWER_PINS
    , VPWR, VGND, VPB, VNB
`endif
);
    output Y;
    input A;
    input B;
`ifdef USE_POWER_PINS
    inout VPWR, VGND, VPB, VNB;
`else
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB;
    supply0 VNB;
`endif
    assign Y = ~(A & B);
    specify
        (A => Y) = (0.0955:0.0955:0.0955, 0.0687:0.0687:0.0687);
        (B => Y) = (0.1066:0.1066:0.1066, 0.0733:0.0733:0.0733);
    endspecify
endmodule
`endcelldefine

`celldefine
module wicktap__nand2_4 (
    Y, A, B
`ifdef USE_POWER_PINS
    , VPWR, VGND, VPB, VNB
`endif
);
    output Y;
    input A;
    input B;
`ifdef USE_POWER_PINS
    inout VPWR, VGND, VPB, VNB;
`else
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB;
    supply0 VNB;
`endif
    assign Y = ~(A & B);
    specify
        (A => Y) = (0.0737:0.0737:0.0737, 0.0491:0.0491:0.0491);
        (B => Y) = (0.0836:0.0836:0.0836, 0.0553:0.0553:0.0553);
    endspecify
endmodule
`endcelldefine

`celldefine
module wicktap__nor2_1 (
    Y, A, B
`ifdef USE_POWER_PINS
    , VPWR, VGND, VPB, VNB
`endif
);
    output Y;
    input A;
    input B;
`ifdef USE_POWER_PINS
    inout VPWR, VGND, VPB, VNB;
`else
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB;
    supply0 VNB;
`endif
    assign Y = ~(A | B);
    specify
        (A => Y) = (0.2355:0.2355:0.2355, 0.0672:0.0672:0.0672);
        (B => Y) = (0.2538:0.2538:0.2538, 0.0725:0.0725:0.0725);
    endspecify
endmodule
`endcelldefine

`celldefine
module wicktap__nor2_2 (
    Y, A, B
`ifdef USE_POWER_PINS
    , VPWR, VGND, VPB, VNB
`endif
);
    output Y;
    input A;
    input B;
`ifdef USE_POWER_PINS
    inout VPWR, VGND, VPB, VNB;
`else
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB;
    supply0 VNB;
`endif
    assign Y = ~(A | B);
    specify
        (A => Y) = (0.1624:0.1624:0.1624, 0.0498:0.0498:0.0498);
        (B => Y) = (0.1783:0.1783:0.1783, 0.0543:0.0543:0.0543);
    endspecify
endmodule
`endcelldefine

`celldefine
module wicktap__nor2_4 (
    Y, A, B
`ifdef USE_POWER_PINS
    , VPWR, VGND, VPB, VNB
`endif
);
    output Y;
    input A;
    input B;
`ifdef USE_POWER_PINS
    inout VPWR, VGND, VPB, VNB;
`else
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB;
    supply0 VNB;
`endif
    assign Y = ~(A | B);
    specify
        (A => Y) = (0.1236:0.1236:0.1236, 0.0411:0.0411:0.0411);
        (B => Y) = (0.1530:0.1530:0.1530, 0.0476:0.0476:0.0476);
    endspecify
endmodule
`endcelldefine

`celldefine
module wicktap__aoi21_1 (
    Y, A1, A2, B1
`ifdef USE_POWER_PINS
    , VPWR, VGND, VPB, VNB
`endif
);
    output Y;
    input A1;
    input A2;
    input B1;
`ifdef USE_POWER_PINS
    inout VPWR, VGND, VPB, VNB;
`else
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB;
    supply0 VNB;
`endif
    assign Y = ~((A1 & A2) | B1);
    specify
        (A1 => Y) = (0.3023:0.3023:0.3023, 0.1136:0.1136:0.1136);
        (A2 => Y) = (0.3043:0.3043:0.3043, 0.1195:0.1195:0.1195);
        (B1 => Y) = (0.2771:0.2771:0.2771, 0.0710:0.0710:0.0710);
    endspecify
endmodule
`endcelldefine

`celldefine
module wicktap__aoi21_2 (
    Y, A1, A2, B1
`ifdef USE_POWER_PINS
    , VPWR, VGND, VPB, VNB
`endif
);
    output Y;
    input A1;
    input A2;
    input B1;
`ifdef USE_POWER_PINS
    inout VPWR, VGND, VPB, VNB;
`else
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB;
    supply0 VNB;
`endif
    assign Y = ~((A1 & A2) | B1);
    specify
        (A1 => Y) = (0.1837:0.1837:0.1837, 0.0784:0.0784:0.0784);
        (A2 => Y) = (0.2278:0.2278:0.2278, 0.0858:0.0858:0.0858);
        (B1 => Y) = (0.1976:0.1976:0.1976, 0.0524:0.0524:0.0524);
    endspecify
endmodule
`endcelldefine

`celldefine
module wicktap__aoi21_4 (
    Y, A1, A2, B1
`ifdef USE_POWER_PINS
    , VPWR, VGND, VPB, VNB
`endif
);
    output Y;
    input A1;
    input A2;
    input B1;
`ifdef USE_POWER_PINS
    inout VPWR, VGND, VPB, VNB;
`else
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB;
    supply0 VNB;
`endif
    assign Y = ~((A1 & A2) | B1);
    specify
        (A1 => Y) = (0.1416:0.1416:0.1416, 0.0580:0.0580:0.0580);
        (A2 => Y) = (0.1633:0.1633:0.1633, 0.0638:0.0638:0.0638);
        (B1 => Y) = (0.1370:0.1370:0.1370, 0.0396:0.0396:0.0396);
    endspecify
endmodule
`endcelldefine

`celldefine
module wicktap__oai21_1 (
    Y, A1, A2, B1
`ifdef USE_POWER_PINS
    , VPWR, VGND, VPB, VNB
`endif
);
    output Y;
    input A1;
    input A2;
    input B1;
`ifdef USE_POWER_PINS
    inout VPWR, VGND, VPB, VNB;
`else
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB;
    supply0 VNB;
`endif
    assign Y = ~((A1 | A2) & B1);
    specify
        (A1 => Y) = (0.3109:0.3109:0.3109, 0.1232:0.1232:0.1232);
        (A2 => Y) = (0.2890:0.2890:0.2890, 0.1188:0.1188:0.1188);
        (B1 => Y) = (0.1441:0.1441:0.1441, 0.1114:0.1114:0.1114);
    endspecify
endmodule
`endcelldefine

`celldefine
module wicktap__oai21_2 (
    Y, A1, A2, B1
`ifdef USE_POWER_PINS
    , VPWR, VGND, VPB, VNB
`endif
);
    output Y;
    input A1;
    input A2;
    input B1;
`ifdef USE_POWER_PINS
    inout VPWR, VGND, VPB, VNB;
`else
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB;
    supply0 VNB;
`endif
    assign Y = ~((A1 | A2) & B1);
    specify
        (A1 => Y) = (0.2173:0.2173:0.2173, 0.0922:0.0922:0.0922);
        (A2 => Y) = (0.1956:0.1956:0.1956, 0.0859:0.0859:0.0859);
        (B1 => Y) = (0.0970:0.0970:0.0970, 0.0791:0.0791:0.0791);
    endspecify
endmodule
`endcelldefine

`celldefine
module wicktap__oai21_4 (
    Y, A1, A2, B1
`ifdef USE_POWER_PINS
    , VPWR, VGND, VPB, VNB
`endif
);
    output Y;
    input A1;
    input A2;
    input B1;
`ifdef USE_POWER_PINS
    inout VPWR, VGND, VPB, VNB;
`else
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB;
    supply0 VNB;
`endif
    assign Y = ~((A1 | A2) & B1);
    specify
        (A1 => Y) = (0.1579:0.1579:0.1579, 0.0698:0.0698:0.0698);
        (A2 => Y) = (0.1391:0.1391:0.1391, 0.0619:0.0619:0.0619);
        (B1 => Y) = (0.0729:0.0729:0.0729, 0.0598:0.0598:0.0598);
    endspecify
endmodule
`endcelldefine

`celldefine
module wicktap__spare_1 (
    INV_Y, NAND2_Y, NOR2_Y
`ifdef USE_POWER_PINS
    , VPWR, VGND, VPB, VNB
`endif
);
    output INV_Y;
    output NAND2_Y;
    output NOR2_Y;
`ifdef USE_POWER_PINS
    inout VPWR, VGND, VPB, VNB;
`else
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB;
    supply0 VNB;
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
    VPWR, VGND, VPB, VNB
`endif
);
`ifdef USE_POWER_PINS
    inout VPWR, VGND, VPB, VNB;
`else
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB;
    supply0 VNB;
`endif
endmodule
`endcelldefine

`celldefine
module wicktap__decap_4 (
    
`ifdef USE_POWER_PINS
    VPWR, VGND, VPB, VNB
`endif
);
`ifdef USE_POWER_PINS
    inout VPWR, VGND, VPB, VNB;
`else
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB;
    supply0 VNB;
`endif
endmodule
`endcelldefine

`celldefine
module wicktap__decap_5 (
    
`ifdef USE_POWER_PINS
    VPWR, VGND, VPB, VNB
`endif
);
`ifdef USE_POWER_PINS
    inout VPWR, VGND, VPB, VNB;
`else
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB;
    supply0 VNB;
`endif
endmodule
`endcelldefine

`celldefine
module wicktap__decap_6 (
    
`ifdef USE_POWER_PINS
    VPWR, VGND, VPB, VNB
`endif
);
`ifdef USE_POWER_PINS
    inout VPWR, VGND, VPB, VNB;
`else
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB;
    supply0 VNB;
`endif
endmodule
`endcelldefine

`celldefine
module wicktap__decap_7 (
    
`ifdef USE_POWER_PINS
    VPWR, VGND, VPB, VNB
`endif
);
`ifdef USE_POWER_PINS
    inout VPWR, VGND, VPB, VNB;
`else
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB;
    supply0 VNB;
`endif
endmodule
`endcelldefine

`celldefine
module wicktap__decap_8 (
    
`ifdef USE_POWER_PINS
    VPWR, VGND, VPB, VNB
`endif
);
`ifdef USE_POWER_PINS
    inout VPWR, VGND, VPB, VNB;
`else
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB;
    supply0 VNB;
`endif
endmodule
`endcelldefine

`celldefine
module wicktap__decap_9 (
    
`ifdef USE_POWER_PINS
    VPWR, VGND, VPB, VNB
`endif
);
`ifdef USE_POWER_PINS
    inout VPWR, VGND, VPB, VNB;
`else
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB;
    supply0 VNB;
`endif
endmodule
`endcelldefine

`celldefine
module wicktap__decap_10 (
    
`ifdef USE_POWER_PINS
    VPWR, VGND, VPB, VNB
`endif
);
`ifdef USE_POWER_PINS
    inout VPWR, VGND, VPB, VNB;
`else
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB;
    supply0 VNB;
`endif
endmodule
`endcelldefine

`celldefine
module wicktap__decap_11 (
    
`ifdef USE_POWER_PINS
    VPWR, VGND, VPB, VNB
`endif
);
`ifdef USE_POWER_PINS
    inout VPWR, VGND, VPB, VNB;
`else
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB;
    supply0 VNB;
`endif
endmodule
`endcelldefine

`celldefine
module wicktap__decap_12 (
    
`ifdef USE_POWER_PINS
    VPWR, VGND, VPB, VNB
`endif
);
`ifdef USE_POWER_PINS
    inout VPWR, VGND, VPB, VNB;
`else
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB;
    supply0 VNB;
`endif
endmodule
`endcelldefine

`celldefine
module wicktap__diode_1 (
    DIODE
`ifdef USE_POWER_PINS
    , VPWR, VGND, VPB, VNB
`endif
);
    input DIODE;
`ifdef USE_POWER_PINS
    inout VPWR, VGND, VPB, VNB;
`else
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB;
    supply0 VNB;
`endif
endmodule
`endcelldefine

`celldefine
module wicktap__diode_2 (
    DIODE
`ifdef USE_POWER_PINS
    , VPWR, VGND, VPB, VNB
`endif
);
    input DIODE;
`ifdef USE_POWER_PINS
    inout VPWR, VGND, VPB, VNB;
`else
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB;
    supply0 VNB;
`endif
endmodule
`endcelldefine

`celldefine
module wicktap__diode_4 (
    DIODE
`ifdef USE_POWER_PINS
    , VPWR, VGND, VPB, VNB
`endif
);
    input DIODE;
`ifdef USE_POWER_PINS
    inout VPWR, VGND, VPB, VNB;
`else
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB;
    supply0 VNB;
`endif
endmodule
`endcelldefine

`celldefine
module wicktap__diode_8 (
    DIODE
`ifdef USE_POWER_PINS
    , VPWR, VGND, VPB, VNB
`endif
);
    input DIODE;
`ifdef USE_POWER_PINS
    inout VPWR, VGND, VPB, VNB;
`else
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB;
    supply0 VNB;
`endif
endmodule
`endcelldefine

