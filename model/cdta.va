// Bohlin CDTA behavioural model

`include "disciplines.vams"
`include "constants.vams"

module cdta(p, n, z, xp, xn, ref, vss);
    inout p, n, z, xp, xn, ref, vss;
    electrical p, n, z, xp, xn, ref, vss;
    electrical za, zg1, zg2;

    // differencer
    parameter real rp = 1k from (0:inf);
    parameter real rn = 1k from (0:inf);
    parameter real alphap = 1.0;
    parameter real alphan = 1.0;
    parameter real fa = 1G from (0:inf);
    parameter real rz = 10M from (0:inf);
    parameter real czg = 0.0 from [0:inf);
    parameter real czr = 0.0 from [0:inf);

    // quad and mirrors
    parameter real gm = 100u from (0:inf);
    parameter real g3p = 0.0;
    parameter real g3n = 0.0;
    parameter real vlim = 0.5 from (0:inf);
    parameter real fg = 10M from (0:inf);
    parameter real rx = 50M from (0:inf);
    parameter real cx = 0.0 from [0:inf);

    // scale of the internal nodes, which carry currents as voltages
    parameter real rscale = 1k from (0:inf);

    real ip, in, vz, vzc, vzg, taua, taug;

    analog begin
        taua = 1 / (`M_TWO_PI * fa);
        taug = 1 / (`M_TWO_PI * fg);

        // inputs: Vp = Rp Ip, Vn = Rn In
        ip = V(p, vss) / rp;
        in = V(n, vss) / rn;
        I(p, vss) <+ ip;
        I(n, vss) <+ in;

        // Iz = (alphap Ip - alphan In) / (1 + s/wa) out of z, with Rz and Cz
        I(za, vss) <+ (V(za, vss) - rscale * (alphap * ip - alphan * in)) / rscale + taua * ddt(V(za, vss)) / rscale;
        I(z, vss) <+ -V(za, vss) / rscale + V(z, ref) / rz + czg * ddt(V(z, vss));

        // the quad's gates couple z to its reference
        I(z, ref) <+ czr * ddt(V(z, ref));

        // Vz' = Vz / (1 + s/wg)^2, a pole for each mirror in the path
        // The cubic takes Vz bounded softly at vlim, which lies beyond the swing and short of the
        // cubic's fold, so that the model keeps one operating point.
        vz = V(z, ref);
        vzc = vz / pow(1 + pow(vz / vlim, 8), 0.125);
        I(zg1, vss) <+ gm * (V(zg1, vss) - vz) + gm * taug * ddt(V(zg1, vss));
        I(zg2, vss) <+ gm * (V(zg2, vss) - V(zg1, vss)) + gm * taug * ddt(V(zg2, vss));
        vzg = V(zg2, vss);

        // Ixp = gm Vz' - g3p Vz^3 and Ixn = -(gm Vz' - g3n Vz^3) out of the pins, each with Rx and Cx
        I(xp, vss) <+ -(gm * vzg - g3p * vzc * vzc * vzc) + V(xp, ref) / rx + cx * ddt(V(xp, vss));
        I(xn, vss) <+ gm * vzg - g3n * vzc * vzc * vzc + V(xn, ref) / rx + cx * ddt(V(xn, vss));
    end
endmodule
