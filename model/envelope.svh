// =============================================================================
// envelope.svh   Envelope and power conversions for the model benches
// =============================================================================
// Included inside a module that defines Z0.

// incident wave for an available power in dBm, P = |a|^2 / (2 Z0)
function automatic real wave(input real dbm);
    return $sqrt(2.0*Z0*1e-3*10.0**(dbm/10.0));
endfunction

function automatic real power_dbm(input real re, im);
    return 10.0*$log10((re*re + im*im)/(2.0*Z0)/1e-3);
endfunction
