package bump_ota;

    // output current of a bump-linearised pair, sinh over cosh plus the bump
    // term, and its even part tail (square x^2 + fourth x^4), which is held
    // beyond the span of the fitted curve
    function automatic real current(input real tail, input real slope, input real bump, input real square,
                                    input real fourth, input real span, input real difference);
        real x;
        real held;
        real grow;
        x = slope * difference;
        held = x;
        if (held > slope * span) held = slope * span;
        if (held < -slope * span) held = -slope * span;
        if (x > 40.0) x = 40.0;
        if (x < -40.0) x = -40.0;
        grow = $exp(x);
        return tail * ((grow - 1.0 / grow) / (grow + 1.0 / grow + 2.0 * bump)
                       + held * held * (square + fourth * held * held));
    endfunction

    // small-signal transconductance at zero difference
    function automatic real gm(input real tail, input real slope, input real bump);
        return tail * slope / (1.0 + bump);
    endfunction

endpackage
