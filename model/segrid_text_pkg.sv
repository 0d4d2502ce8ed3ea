// ============================================================================
// segrid_text_pkg.sv          reading numbers from the model's text files
// ============================================================================

`timescale 1ns/1ps

package segrid_text_pkg;

    // A plain or exponent number: [+-] digits [. digits] [(e|E) [+-] digits],
    // with at least one digit in the mantissa. Rejects nan, inf and trailing
    // text, which $sscanf("%f") would accept or ignore.
    function automatic bit is_number(string text);
        int i, n, digits;
        n = text.len();
        i = 0;
        digits = 0;
        if (i < n && (text[i] == "+" || text[i] == "-")) i++;
        while (i < n && text[i] >= "0" && text[i] <= "9") begin i++; digits++; end
        if (i < n && text[i] == ".") begin
            i++;
            while (i < n && text[i] >= "0" && text[i] <= "9") begin i++; digits++; end
        end
        if (digits == 0) return 0;
        if (i < n && (text[i] == "e" || text[i] == "E")) begin
            i++;
            if (i < n && (text[i] == "+" || text[i] == "-")) i++;
            digits = 0;
            while (i < n && text[i] >= "0" && text[i] <= "9") begin i++; digits++; end
            if (digits == 0) return 0;
        end
        return i == n;
    endfunction

    // [+-] digits
    function automatic bit is_integer(string text);
        int i;
        i = 0;
        if (text.len() > 0 && (text[0] == "+" || text[0] == "-")) i++;
        if (i == text.len()) return 0;
        for (; i < text.len(); i++)
            if (text[i] < "0" || text[i] > "9") return 0;
        return 1;
    endfunction

    // Neither NaN nor infinite.
    function automatic bit is_finite(real value);
        return value == value && value - value == 0.0;
    endfunction

    // The line without its trailing newline, carriage return and blanks.
    function automatic string trim_end(string line);
        int n;
        n = line.len();
        while (n > 0 && (line[n - 1] == "\n" || line[n - 1] == "\r"
                         || line[n - 1] == " " || line[n - 1] == "\t"))
            n--;
        if (n == 0) return "";
        return line.substr(0, n - 1);
    endfunction

endpackage
