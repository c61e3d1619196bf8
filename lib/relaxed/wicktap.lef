VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO wicktap__tap_1
    CLASS CORE WELLTAP ;
    FOREIGN wicktap__tap_1  ;
    ORIGIN 0.000 0.000 ;
    SIZE 0.460 BY 2.720 ;
    SYMMETRY X Y R90 ;
    SITE unithd ;
    PIN VGND
        DIRECTION INOUT ;
        USE GROUND ;
        SHAPE ABUTMENT ;
        PORT
            LAYER met1 ;
                RECT 0.000 -0.240 0.460 0.240 ;
        END
    END VGND
    PIN VPWR
        DIRECTION INOUT ;
        USE POWER ;
        SHAPE ABUTMENT ;
        PORT
            LAYER met1 ;
                RECT 0.000 2.480 0.460 2.960 ;
        END
    END VPWR
    OBS
        LAYER li1 ;
            RECT 0.000 -0.085 0.460 0.085 ;
            RECT 0.000 2.635 0.460 2.805 ;
            RECT 0.145 0.000 0.315 0.745 ;
            RECT 0.145 1.625 0.315 2.720 ;
    END
END wicktap__tap_1
MACRO wicktap__tap_2
    CLASS CORE WELLTAP ;
    FOREIGN wicktap__tap_2  ;
    ORIGIN 0.000 0.000 ;
    SIZE 0.920 BY 2.720 ;
    SYMMETRY X Y R90 ;
    SITE unithd ;
    PIN VGND
        DIRECTION INOUT ;
        USE GROUND ;
        SHAPE ABUTMENT ;
        PORT
            LAYER met1 ;
                RECT 0.000 -0.240 0.920 0.240 ;
        END
    END VGND
    PIN VPWR
        DIRECTION INOUT ;
        USE POWER ;
        SHAPE ABUTMENT ;
        PORT
            LAYER met1 ;
                RECT 0.000 2.480 0.920 2.960 ;
        END
    END VPWR
    OBS
        LAYER li1 ;
            RECT 0.000 -0.085 0.920 0.085 ;
            RECT 0.000 2.635 0.920 2.805 ;
            RECT 0.205 0.000 0.715 0.745 ;
            RECT 0.375 1.625 0.545 2.720 ;
    END
END wicktap__tap_2
MACRO wicktap__tiehi_1
    CLASS CORE  ;
    FOREIGN wicktap__tiehi_1  ;
    ORIGIN 0.000 0.000 ;
    SIZE 1.380 BY 2.720 ;
    SYMMETRY X Y R90 ;
    SITE unithd ;
    PIN VGND
        DIRECTION INOUT ;
        USE GROUND ;
        SHAPE ABUTMENT ;
        PORT
            LAYER met1 ;
                RECT 0.000 -0.240 1.380 0.240 ;
        END
    END VGND
    PIN VPWR
        DIRECTION INOUT ;
        USE POWER ;
        SHAPE ABUTMENT ;
        PORT
            LAYER met1 ;
                RECT 0.000 2.480 1.380 2.960 ;
        END
    END VPWR
    PIN VPB
        DIRECTION INOUT ;
        USE POWER ;
        PORT
            LAYER nwell ;
                RECT -0.190 1.305 1.570 2.910 ;
        END
    END VPB
    PIN VNB
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
            LAYER pwell ;
                RECT 0.145 -0.085 0.315 0.085 ;
        END
    END VNB
    PIN HI
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 0.760 1.745 1.090 2.255 ;
        END
    END HI
    OBS
        LAYER li1 ;
            RECT 0.000 -0.085 1.380 0.085 ;
            RECT 0.000 2.635 1.380 2.805 ;
            RECT 0.290 1.100 1.090 1.270 ;
            RECT 0.370 0.000 0.540 0.895 ;
            RECT 0.370 1.665 0.540 2.720 ;
            RECT 0.760 0.305 1.090 1.100 ;
    END
END wicktap__tiehi_1
MACRO wicktap__tiehi_2
    CLASS CORE  ;
    FOREIGN wicktap__tiehi_2  ;
    ORIGIN 0.000 0.000 ;
    SIZE 1.840 BY 2.720 ;
    SYMMETRY X Y R90 ;
    SITE unithd ;
    PIN VGND
        DIRECTION INOUT ;
        USE GROUND ;
        SHAPE ABUTMENT ;
        PORT
            LAYER met1 ;
                RECT 0.000 -0.240 1.840 0.240 ;
        END
    END VGND
    PIN VPWR
        DIRECTION INOUT ;
        USE POWER ;
        SHAPE ABUTMENT ;
        PORT
            LAYER met1 ;
                RECT 0.000 2.480 1.840 2.960 ;
        END
    END VPWR
    PIN VPB
        DIRECTION INOUT ;
        USE POWER ;
        PORT
            LAYER nwell ;
                RECT -0.190 1.305 2.030 2.910 ;
        END
    END VPB
    PIN VNB
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
            LAYER pwell ;
                RECT 0.145 -0.085 0.315 0.085 ;
        END
    END VNB
    PIN HI
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 0.755 1.745 1.085 2.255 ;
        END
    END HI
    OBS
        LAYER li1 ;
            RECT 0.000 -0.085 1.840 0.085 ;
            RECT 0.000 2.635 1.840 2.805 ;
            RECT 0.285 1.100 1.085 1.270 ;
            RECT 0.365 0.000 0.535 0.895 ;
            RECT 0.365 1.665 0.535 2.720 ;
            RECT 0.755 0.305 1.085 1.100 ;
            RECT 1.305 0.000 1.475 0.895 ;
            RECT 1.305 1.665 1.475 2.720 ;
    END
END wicktap__tiehi_2
MACRO wicktap__tielo_1
    CLASS CORE  ;
    FOREIGN wicktap__tielo_1  ;
    ORIGIN 0.000 0.000 ;
    SIZE 1.380 BY 2.720 ;
    SYMMETRY X Y R90 ;
    SITE unithd ;
    PIN VGND
        DIRECTION INOUT ;
        USE GROUND ;
        SHAPE ABUTMENT ;
        PORT
            LAYER met1 ;
                RECT 0.000 -0.240 1.380 0.240 ;
        END
    END VGND
    PIN VPWR
        DIRECTION INOUT ;
        USE POWER ;
        SHAPE ABUTMENT ;
        PORT
            LAYER met1 ;
                RECT 0.000 2.480 1.380 2.960 ;
        END
    END VPWR
    PIN VPB
        DIRECTION INOUT ;
        USE POWER ;
        PORT
            LAYER nwell ;
                RECT -0.190 1.305 1.570 2.910 ;
        END
    END VPB
    PIN VNB
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
            LAYER pwell ;
                RECT 0.145 -0.085 0.315 0.085 ;
        END
    END VNB
    PIN LO
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 0.760 0.305 1.090 0.815 ;
        END
    END LO
    OBS
        LAYER li1 ;
            RECT 0.000 -0.085 1.380 0.085 ;
            RECT 0.000 2.635 1.380 2.805 ;
            RECT 0.290 1.100 1.090 1.270 ;
            RECT 0.370 0.000 0.540 0.895 ;
            RECT 0.370 1.665 0.540 2.720 ;
            RECT 0.760 1.270 1.090 2.255 ;
    END
END wicktap__tielo_1
MACRO wicktap__tielo_2
    CLASS CORE  ;
    FOREIGN wicktap__tielo_2  ;
    ORIGIN 0.000 0.000 ;
    SIZE 1.840 BY 2.720 ;
    SYMMETRY X Y R90 ;
    SITE unithd ;
    PIN VGND
        DIRECTION INOUT ;
        USE GROUND ;
        SHAPE ABUTMENT ;
        PORT
            LAYER met1 ;
                RECT 0.000 -0.240 1.840 0.240 ;
        END
    END VGND
    PIN VPWR
        DIRECTION INOUT ;
        USE POWER ;
        SHAPE ABUTMENT ;
        PORT
            LAYER met1 ;
                RECT 0.000 2.480 1.840 2.960 ;
        END
    END VPWR
    PIN VPB
        DIRECTION INOUT ;
        USE POWER ;
        PORT
            LAYER nwell ;
                RECT -0.190 1.305 2.030 2.910 ;
        END
    END VPB
    PIN VNB
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
            LAYER pwell ;
                RECT 0.145 -0.085 0.315 0.085 ;
        END
    END VNB
    PIN LO
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 0.755 0.305 1.085 0.815 ;
        END
    END LO
    OBS
        LAYER li1 ;
            RECT 0.000 -0.085 1.840 0.085 ;
            RECT 0.000 2.635 1.840 2.805 ;
            RECT 0.285 1.100 1.085 1.270 ;
            RECT 0.365 0.000 0.535 0.895 ;
            RECT 0.365 1.665 0.535 2.720 ;
            RECT 0.755 1.270 1.085 2.255 ;
            RECT 1.305 0.000 1.475 0.895 ;
            RECT 1.305 1.665 1.475 2.720 ;
    END
END wicktap__tielo_2
MACRO wicktap__fill_1
    CLASS CORE SPACER ;
    FOREIGN wicktap__fill_1  ;
    ORIGIN 0.000 0.000 ;
    SIZE 0.460 BY 2.720 ;
    SYMMETRY X Y R90 ;
    SITE unithd ;
    PIN VGND
        DIRECTION INOUT ;
        USE GROUND ;
        SHAPE ABUTMENT ;
        PORT
            LAYER met1 ;
                RECT 0.000 -0.240 0.460 0.240 ;
        END
    END VGND
    PIN VPWR
        DIRECTION INOUT ;
        USE POWER ;
        SHAPE ABUTMENT ;
        PORT
            LAYER met1 ;
                RECT 0.000 2.480 0.460 2.960 ;
        END
    END VPWR
    PIN VPB
        DIRECTION INOUT ;
        USE POWER ;
        PORT
            LAYER nwell ;
                RECT -0.190 1.305 0.650 2.910 ;
        END
    END VPB
    PIN VNB
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
            LAYER pwell ;
                RECT 0.145 -0.085 0.315 0.085 ;
        END
    END VNB
    OBS
        LAYER li1 ;
            RECT 0.000 -0.085 0.460 0.085 ;
            RECT 0.000 2.635 0.460 2.805 ;
    END
END wicktap__fill_1
MACRO wicktap__fill_2
    CLASS CORE SPACER ;
    FOREIGN wicktap__fill_2  ;
    ORIGIN 0.000 0.000 ;
    SIZE 0.920 BY 2.720 ;
    SYMMETRY X Y R90 ;
    SITE unithd ;
    PIN VGND
        DIRECTION INOUT ;
        USE GROUND ;
        SHAPE ABUTMENT ;
        PORT
            LAYER met1 ;
                RECT 0.000 -0.240 0.920 0.240 ;
        END
    END VGND
    PIN VPWR
        DIRECTION INOUT ;
        USE POWER ;
        SHAPE ABUTMENT ;
        PORT
            LAYER met1 ;
                RECT 0.000 2.480 0.920 2.960 ;
        END
    END VPWR
    PIN VPB
        DIRECTION INOUT ;
        USE POWER ;
        PORT
            LAYER nwell ;
                RECT -0.190 1.305 1.110 2.910 ;
        END
    END VPB
    PIN VNB
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
            LAYER pwell ;
                RECT 0.145 -0.085 0.315 0.085 ;
        END
    END VNB
    OBS
        LAYER li1 ;
            RECT 0.000 -0.085 0.920 0.085 ;
            RECT 0.000 2.635 0.920 2.805 ;
    END
END wicktap__fill_2
MACRO wicktap__fill_4
    CLASS CORE SPACER ;
    FOREIGN wicktap__fill_4  ;
    ORIGIN 0.000 0.000 ;
    SIZE 1.840 BY 2.720 ;
    SYMMETRY X Y R90 ;
    SITE unithd ;
    PIN VGND
        DIRECTION INOUT ;
        USE GROUND ;
        SHAPE ABUTMENT ;
        PORT
            LAYER met1 ;
                RECT 0.000 -0.240 1.840 0.240 ;
        END
    END VGND
    PIN VPWR
        DIRECTION INOUT ;
        USE POWER ;
        SHAPE ABUTMENT ;
        PORT
            LAYER met1 ;
                RECT 0.000 2.480 1.840 2.960 ;
        END
    END VPWR
    PIN VPB
        DIRECTION INOUT ;
        USE POWER ;
        PORT
            LAYER nwell ;
                RECT -0.190 1.305 2.030 2.910 ;
        END
    END VPB
    PIN VNB
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
            LAYER pwell ;
                RECT 0.145 -0.085 0.315 0.085 ;
        END
    END VNB
    OBS
        LAYER li1 ;
            RECT 0.000 -0.085 1.840 0.085 ;
            RECT 0.000 2.635 1.840 2.805 ;
    END
END wicktap__fill_4
MACRO wicktap__fill_8
    CLASS CORE SPACER ;
    FOREIGN wicktap__fill_8  ;
    ORIGIN 0.000 0.000 ;
    SIZE 3.680 BY 2.720 ;
    SYMMETRY X Y R90 ;
    SITE unithd ;
    PIN VGND
        DIRECTION INOUT ;
        USE GROUND ;
        SHAPE ABUTMENT ;
        PORT
            LAYER met1 ;
                RECT 0.000 -0.240 3.680 0.240 ;
        END
    END VGND
    PIN VPWR
        DIRECTION INOUT ;
        USE POWER ;
        SHAPE ABUTMENT ;
        PORT
            LAYER met1 ;
                RECT 0.000 2.480 3.680 2.960 ;
        END
    END VPWR
    PIN VPB
        DIRECTION INOUT ;
        USE POWER ;
        PORT
            LAYER nwell ;
                RECT -0.190 1.305 3.870 2.910 ;
        END
    END VPB
    PIN VNB
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
            LAYER pwell ;
                RECT 0.145 -0.085 0.315 0.085 ;
        END
    END VNB
    OBS
        LAYER li1 ;
            RECT 0.000 -0.085 3.680 0.085 ;
            RECT 0.000 2.635 3.680 2.805 ;
    END
END wicktap__fill_8
END LIBRARY

