`include "disciplines.vams"

module ladclk_lpf_model(VCTRL, ZERO, VSS);
    inout VCTRL, ZERO, VSS;
    electrical VCTRL, ZERO, VSS;

    parameter real r = 8e3;
    parameter real c1 = 42e-12;
    parameter real c2 = 1.76e-12;

    analog begin
        I(VCTRL, ZERO) <+ V(VCTRL, ZERO) / r;
        I(ZERO, VSS) <+ ddt(c1 * V(ZERO, VSS));
        I(VCTRL, VSS) <+ ddt(c2 * V(VCTRL, VSS));
    end
endmodule
