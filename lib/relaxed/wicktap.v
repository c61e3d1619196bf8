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
        (A => Y) = (0.1355:0.1355:0.1355, 0.0972:0.0972:0.0972);
        (B => Y) = (0.1476:0.1476:0.1476, 0.1025:0.1025:0.1025);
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
        (A => Y) = (0.0924:0.0924:0.0924, 0.0636:0.0636:0.0636);
        (B => Y) = (0.0995:0.0995:0.0995, 0.0686:0.0686:0.0686);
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
        (A => Y) = (0.2298:0.2298:0.2298, 0.0660:0.0660:0.0660);
        (B => Y) = (0.2473:0.2473:0.2473, 0.0710:0.0710:0.0710);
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
        (A1 => Y) = (0.2880:0.2880:0.2880, 0.1146:0.1146:0.1146);
        (A2 => Y) = (0.3026:0.3026:0.3026, 0.1202:0.1202:0.1202);
        (B1 => Y) = (0.2758:0.2758:0.2758, 0.0708:0.0708:0.0708);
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
        (A1 => Y) = (0.1874:0.1874:0.1874, 0.0797:0.0797:0.0797);
        (A2 => Y) = (0.2224:0.2224:0.2224, 0.0873:0.0873:0.0873);
        (B1 => Y) = (0.1910:0.1910:0.1910, 0.0517:0.0517:0.0517);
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
        (A1 => Y) = (0.2895:0.2895:0.2895, 0.1185:0.1185:0.1185);
        (A2 => Y) = (0.2721:0.2721:0.2721, 0.1067:0.1067:0.1067);
        (B1 => Y) = (0.1323:0.1323:0.1323, 0.1082:0.1082:0.1082);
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
        (A1 => Y) = (0.2235:0.2235:0.2235, 0.0919:0.0919:0.0919);
        (A2 => Y) = (0.2034:0.2034:0.2034, 0.0855:0.0855:0.0855);
        (B1 => Y) = (0.0997:0.0997:0.0997, 0.0809:0.0809:0.0809);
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

