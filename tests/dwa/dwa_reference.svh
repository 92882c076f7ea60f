// REFERENCE ARITHMETIC
// Integer forms of the DWA rules, kept apart from the one-hot logic under test.
function automatic int ones7(input logic [6:0] value);
  int total = 0;
  for (int k = 0; k < 7; k++)
    if (value[k] === 1'b1) total++;
  return total;
endfunction

function automatic logic [6:0] rotate7(input logic [6:0] value, input int position);
  logic [6:0] rotated = '0;
  for (int k = 0; k < 7; k++)
    rotated[(k + position) % 7] = value[k];
  return rotated;
endfunction

function automatic logic [6:0] thermometer7(input int code);
  logic [6:0] value = '0;
  for (int k = 0; k < code; k++)
    value[k] = 1'b1;
  return value;
endfunction
