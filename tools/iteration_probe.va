// Newton-iteration probe for ngspice, a diagnostic and no part of the circuit.
//
// An OSDI device is evaluated once per Newton iteration at the previous iterate, so a
// probe that only reads its six nodes and prints them shows every iterate of a run,
// accepted or not. It drives no current: the deck stops or runs as without it.
//
//   openvaf tools/iteration_probe.va -o build/iteration_probe.osdi
//   (load it with an `osdi` line in the ngspice init, next to the kit's models)
//   .model probemod nprobe
//   nprobe1 xdut.xfdda.xchannel.vsrc en xdut.xfdda.xchannel.xpower.enable_b xhost.gate xdut.xfdda.xchannel.x xdut.xfdda.xchannel.y probemod
//
// Each evaluation prints one line "PROBE t=... a=... b=..." with the time of the point
// being solved; grep the log for PROBE.
`include "disciplines.vams"

module nprobe(a, b, c, d, e, f);
    inout a, b, c, d, e, f;
    electrical a, b, c, d, e, f;
    analog begin
        $strobe("PROBE t=%.9e a=%.9e b=%.9e c=%.9e d=%.9e e=%.9e f=%.9e",
                $abstime, V(a), V(b), V(c), V(d), V(e), V(f));
        I(a) <+ 0;
    end
endmodule
