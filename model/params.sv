`timescale 1ps/1fs
package am_params;
    int errors = 0;
    bit found = 0;

    function automatic string file_name();
        string fname;
        if (!$value$plusargs("params=%s", fname)) fname = "";
        return fname;
    endfunction

    // value of `name` in +params=FILE; found = 0 when absent
    function automatic real lookup(string name);
        string fname, line, key;
        int fd, n;
        real v;
        found = 0;
        fname = file_name();
        if (fname == "") return 0.0;
        fd = $fopen(fname, "r");
        if (fd == 0) return 0.0;
        while (!$feof(fd)) begin
            line = "";
            n = $fgets(line, fd);
            if (n <= 0) break;
            key = "";
            n = $sscanf(line, "%s %g", key, v);
            if (n == 2 && key == name) begin
                found = 1;
                break;
            end
        end
        $fclose(fd);
        return found ? v : 0.0;
    endfunction

    // an error of the parameter file: printed and counted
    function automatic void perror(string msg);
        errors++;
        $display("am_params: ERROR %s", msg);
    endfunction

    // required
    function automatic real get(string name);
        real v;
        v = lookup(name);
        if (!found) perror($sformatf("missing %s in %s", name, file_name()));
        return v;
    endfunction

    // optional, with its default
    function automatic real opt(string name, real dflt);
        real v;
        v = lookup(name);
        return found ? v : dflt;
    endfunction

    // seed of one random stream: +seed=N (default 1) and the stream's own salt
    function automatic int unsigned seed(int unsigned salt);
        int unsigned s;
        if (!$value$plusargs("seed=%d", s)) s = 1;
        s = s * 32'h9E3779B1 + salt * 32'h85EBCA77 + 32'h2545F491;
        if (s == 0) s = 32'h1234567;
        return s;
    endfunction

    // xorshift32
    function automatic int unsigned next(int unsigned x);
        x = x ^ (x << 13);
        x = x ^ (x >> 17);
        x = x ^ (x << 5);
        return x;
    endfunction

    // uniform in [0, 1)
    task automatic uniform(inout int unsigned st, output real u);
        st = next(st);
        u = real'(st) / 4294967296.0;
    endtask

    // standard normal: sum of 12 uniforms (Irwin-Hall), bit-exact in every simulator
    task automatic gauss(inout int unsigned st, output real g);
        real u;
        g = -6.0;
        for (int i = 0; i < 12; i++) begin
            uniform(st, u);
            g += u;
        end
    endtask
endpackage
