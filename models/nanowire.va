// Memristive nanowire bench model
`include "disciplines.vams"

module nanowire(n, p);
    inout n, p;
    electrical n, p;
    electrical lag;

    // peak current of the loop
    parameter real ipk = 1e-6 from (0:inf);
    // forward crossing; the backward one is its mirror
    parameter real vcross = 0.3 from (0:inf);
    // time constant of the direction state
    parameter real tau = 1e-3 from (0:inf);
    // width of the direction decision
    parameter real vdir = 0.01 from (0:inf);
    parameter real cwire = 5e-12 from [0:inf);

    // Shape of the loop: ipk * 2 w tanh(x / w), so the slope at each crossing is
    // exactly ipk / 0.5 V. w = 0.50904337 solves 2 w tanh(1.2 / w) = 1, which puts the
    // peak ipk 1.2 V from the crossing, where the sweep turns at 0.9 V.
    real w;
    real dir;
    real x;

    analog begin
        w = 0.50904337132522;

        // lagged copy of the sweep
        I(lag) <+ V(lag) - V(n, p);
        I(lag) <+ tau * ddt(V(lag));

        // direction, +1 sweeping up
        dir = tanh((V(n, p) - V(lag)) / vdir);

        // distance from the crossing of this direction
        x = V(n, p) - vcross * dir;

        I(n, p) <+ ipk * 2.0 * w * tanh(x / w);
        I(n, p) <+ cwire * ddt(V(n, p));
    end
endmodule
