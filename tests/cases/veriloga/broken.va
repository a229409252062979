// Model with a syntax error, for the compile test
`include "disciplines.vams"
module pump(VIN, VOUT, STOP, CLKOUT, VSS);
    inout VIN, VOUT, STOP, CLKOUT, VSS;
    electrical VIN, VOUT, STOP, CLKOUT, VSS;
    analog begin
        I(VOUT, VSS) <+ V(VOUT, VSS) / ;
    end
endmodule
