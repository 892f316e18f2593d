// dtm_mult: behavioural model of the multiplier

`include "constants.vams"
`include "disciplines.vams"

module dtm_mult(v1p, v1n, v2p, v2n, vout, vref);
    inout v1p, v1n, v2p, v2n, vout, vref;
    electrical v1p, v1n, v2p, v2n, vout, vref;
    electrical pole;

    // transfer polynomial, output referred (V/V^n)
    (*type="instance"*) parameter real k = 10.0;
    (*type="instance"*) parameter real c31 = 0.0;
    (*type="instance"*) parameter real c13 = 0.0;
    (*type="instance"*) parameter real c51 = 0.0;
    (*type="instance"*) parameter real c33 = 0.0;
    (*type="instance"*) parameter real a10 = 0.0;
    (*type="instance"*) parameter real a01 = 0.0;
    (*type="instance"*) parameter real vos = 0.0;

    // amplifier: pole and output swing about VREF
    (*type="instance"*) parameter real fp = 2.0e6 from (0:inf);
    (*type="instance"*) parameter real vhigh = 0.8 from (0:inf);
    (*type="instance"*) parameter real vlow = -0.8 from (-inf:0);
    (*type="instance"*) parameter real knee = 0.02 from (0:inf);

    real v1, v2, ideal, lagged, over, under;

    analog function real softplus;
        input x;
        real x;
        begin
            if (x > 0)
                softplus = x + ln(1.0 + exp(-x));
            else
                softplus = ln(1.0 + exp(x));
        end
    endfunction

    analog begin
        v1 = V(v1p, v1n);
        v2 = V(v2p, v2n);

        // multiply
        ideal = k * v1 * v2 + c31 * pow(v1, 3) * v2 + c13 * v1 * pow(v2, 3)
              + c51 * pow(v1, 5) * v2 + c33 * pow(v1, 3) * pow(v2, 3)
              + a10 * v1 + a01 * v2 + vos;

        // one pole, as a 1 S conductance with a capacitance of tau
        I(pole) <+ V(pole) - ideal;
        I(pole) <+ ddt(V(pole) / (2.0 * `M_PI * fp));
        lagged = V(pole);

        // clip smoothly at the swing, with a knee of a few tens of mV
        over = knee * softplus((lagged - vhigh) / knee);
        under = knee * softplus((vlow - lagged) / knee);
        V(vout, vref) <+ lagged - over + under;
    end
endmodule
