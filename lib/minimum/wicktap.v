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
        (A => Y) = (0.1328:0.1328:0.1328, 0.0642:0.0642:0.0642);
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
        (A => Y) = (0.0656:0.0656:0.0656, 0.0365:0.0365:0.0365);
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
        (A => Y) = (0.1377:0.1377:0.1377, 0.0961:0.0961:0.0961);
        (B => Y) = (0.1483:0.1483:0.1483, 0.0999:0.0999:0.0999);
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
        (A => Y) = (0.0950:0.0950:0.0950, 0.0684:0.0684:0.0684);
        (B => Y) = (0.1062:0.1062:0.1062, 0.0730:0.0730:0.0730);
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
        (A => Y) = (0.0736:0.0736:0.0736, 0.0490:0.0490:0.0490);
        (B => Y) = (0.0837:0.0837:0.0837, 0.0553:0.0553:0.0553);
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
        (A => Y) = (0.2402:0.2402:0.2402, 0.0672:0.0672:0.0672);
        (B => Y) = (0.2563:0.2563:0.2563, 0.0718:0.0718:0.0718);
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
        (A => Y) = (0.1620:0.1620:0.1620, 0.0497:0.0497:0.0497);
        (B => Y) = (0.1779:0.1779:0.1779, 0.0542:0.0542:0.0542);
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
        (A => Y) = (0.1176:0.1176:0.1176, 0.0401:0.0401:0.0401);
        (B => Y) = (0.1400:0.1400:0.1400, 0.0446:0.0446:0.0446);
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
        (A1 => Y) = (0.2893:0.2893:0.2893, 0.1086:0.1086:0.1086);
        (A2 => Y) = (0.2898:0.2898:0.2898, 0.1138:0.1138:0.1138);
        (B1 => Y) = (0.2661:0.2661:0.2661, 0.0688:0.0688:0.0688);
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
        (A1 => Y) = (0.1872:0.1872:0.1872, 0.0738:0.0738:0.0738);
        (A2 => Y) = (0.2007:0.2007:0.2007, 0.0785:0.0785:0.0785);
        (B1 => Y) = (0.1756:0.1756:0.1756, 0.0482:0.0482:0.0482);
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
        (A1 => Y) = (0.2870:0.2870:0.2870, 0.1176:0.1176:0.1176);
        (A2 => Y) = (0.2702:0.2702:0.2702, 0.1024:0.1024:0.1024);
        (B1 => Y) = (0.1400:0.1400:0.1400, 0.1108:0.1108:0.1108);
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
        (A1 => Y) = (0.1990:0.1990:0.1990, 0.0833:0.0833:0.0833);
        (A2 => Y) = (0.1819:0.1819:0.1819, 0.0778:0.0778:0.0778);
        (B1 => Y) = (0.0928:0.0928:0.0928, 0.0739:0.0739:0.0739);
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

