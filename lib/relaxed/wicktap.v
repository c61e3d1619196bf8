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
        (A => Y) = (0.1246:0.1246:0.1246, 0.0630:0.0630:0.0630);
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
        (A => Y) = (0.0896:0.0896:0.0896, 0.0474:0.0474:0.0474);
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
        (A => Y) = (0.0647:0.0647:0.0647, 0.0358:0.0358:0.0358);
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
        (A => Y) = (0.1366:0.1366:0.1366, 0.0978:0.0978:0.0978);
        (B => Y) = (0.1464:0.1464:0.1464, 0.1013:0.1013:0.1013);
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
        (A => Y) = (0.0917:0.0917:0.0917, 0.0632:0.0632:0.0632);
        (B => Y) = (0.0985:0.0985:0.0985, 0.0680:0.0680:0.0680);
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
        (A => Y) = (0.0738:0.0738:0.0738, 0.0510:0.0510:0.0510);
        (B => Y) = (0.0837:0.0837:0.0837, 0.0576:0.0576:0.0576);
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
        (A => Y) = (0.2275:0.2275:0.2275, 0.0655:0.0655:0.0655);
        (B => Y) = (0.2420:0.2420:0.2420, 0.0699:0.0699:0.0699);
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
        (A => Y) = (0.1568:0.1568:0.1568, 0.0499:0.0499:0.0499);
        (B => Y) = (0.1784:0.1784:0.1784, 0.0553:0.0553:0.0553);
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
        (A => Y) = (0.1070:0.1070:0.1070, 0.0393:0.0393:0.0393);
        (B => Y) = (0.1256:0.1256:0.1256, 0.0434:0.0434:0.0434);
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
        (A1 => Y) = (0.2580:0.2580:0.2580, 0.1071:0.1071:0.1071);
        (A2 => Y) = (0.2913:0.2913:0.2913, 0.1109:0.1109:0.1109);
        (B1 => Y) = (0.2682:0.2682:0.2682, 0.0672:0.0672:0.0672);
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
        (A1 => Y) = (0.1780:0.1780:0.1780, 0.0739:0.0739:0.0739);
        (A2 => Y) = (0.1952:0.1952:0.1952, 0.0789:0.0789:0.0789);
        (B1 => Y) = (0.1698:0.1698:0.1698, 0.0479:0.0479:0.0479);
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
        (A1 => Y) = (0.1365:0.1365:0.1365, 0.0585:0.0585:0.0585);
        (A2 => Y) = (0.1582:0.1582:0.1582, 0.0643:0.0643:0.0643);
        (B1 => Y) = (0.1318:0.1318:0.1318, 0.0396:0.0396:0.0396);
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
        (A1 => Y) = (0.2987:0.2987:0.2987, 0.1186:0.1186:0.1186);
        (A2 => Y) = (0.2815:0.2815:0.2815, 0.1122:0.1122:0.1122);
        (B1 => Y) = (0.1381:0.1381:0.1381, 0.1085:0.1085:0.1085);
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
        (A1 => Y) = (0.1998:0.1998:0.1998, 0.0841:0.0841:0.0841);
        (A2 => Y) = (0.1835:0.1835:0.1835, 0.0773:0.0773:0.0773);
        (B1 => Y) = (0.0901:0.0901:0.0901, 0.0733:0.0733:0.0733);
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
        (A1 => Y) = (0.1588:0.1588:0.1588, 0.0700:0.0700:0.0700);
        (A2 => Y) = (0.1410:0.1410:0.1410, 0.0620:0.0620:0.0620);
        (B1 => Y) = (0.0707:0.0707:0.0707, 0.0586:0.0586:0.0586);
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

