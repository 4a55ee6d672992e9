* static logic pins of one channel, code from the parameter code
Vc0 codein0 0 {vdd * (code - 2 * floor(code / 2))}
Vc1 codein1 0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
Vc2 codein2 0 {vdd * (floor(code / 4) - 2 * floor(code / 8))}
Vc3 codein3 0 {vdd * (floor(code / 8) - 2 * floor(code / 16))}
Vc4 codein4 0 {vdd * floor(code / 16)}
Ve0 enin0 0 0
Ve1 enin1 0 0
Ve2 enin2 0 0
Ve3 enin3 0 0
