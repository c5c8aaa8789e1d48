// Verilator testbench: plays each bitstream of a stimulus file from reset and logs every valid word
#include <cstdint>
#include <cstdio>
#include <fstream>
#include <iostream>
#include <memory>
#include <sstream>
#include <string>

#include "Vsinc3_decimator.h"
#include "verilated.h"

namespace {

// Each stream starts from the state that the last one left, so the reset is tested from a full filter.
constexpr int kResetEdges = 3;

void edge(Vsinc3_decimator& top) {
  top.clk = 0;
  top.eval();
  top.clk = 1;
  top.eval();
}

}  // namespace

int main(int argc, char** argv) {
  if (argc != 3) {
    std::cerr << "usage: " << argv[0] << " STIMULUS LOG\n";
    return 2;
  }
  std::ifstream stimulus(argv[1]);
  std::ofstream log(argv[2]);
  if (!stimulus || !log) {
    std::cerr << "cannot open " << argv[1] << " or " << argv[2] << "\n";
    return 2;
  }

  auto context = std::make_unique<VerilatedContext>();
  Vsinc3_decimator top(context.get());
  top.clk = 0;
  top.rst_n = 0;
  top.bit_in = 0;
  top.eval();

  std::string line;
  while (std::getline(stimulus, line)) {
    std::istringstream fields(line);
    std::string name, bits;
    if (!(fields >> name >> bits)) {
      std::cerr << "unreadable stimulus line: " << line << "\n";
      return 2;
    }

    // reset with the bit still toggling
    top.rst_n = 0;
    for (int index = 0; index < kResetEdges; ++index) {
      top.bit_in = index & 1;
      edge(top);
    }

    top.rst_n = 1;
    long edges = 0;
    for (char bit : bits) {
      if (bit != '0' && bit != '1') {
        std::cerr << "stream " << name << " holds '" << bit << "'\n";
        return 2;
      }
      top.bit_in = bit == '1';
      edge(top);
      ++edges;
      if (top.valid) {
        const int32_t word = static_cast<int32_t>(top.word << 10) >> 10;
        log << name << " " << edges << " " << word << "\n";
      }
    }
    log << name << " end " << edges << "\n";
  }

  top.final();
  log.close();
  return log ? 0 : 2;
}
