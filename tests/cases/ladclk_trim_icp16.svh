// flat pump trim for the behavioural model's tests: ICP = 16 at every N and band
function automatic logic [4:0] ladclk_trim_icp(input logic [4:0] n, input logic [2:0] band);
  ladclk_trim_icp = 5'd16;
endfunction
