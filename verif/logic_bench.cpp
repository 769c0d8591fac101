#include <cstdio>
#include <fstream>
#include <memory>
#include <regex>
#include <string>
#include <vector>

#include "Vlogic_bench.h"
#include "verilated.h"

namespace {

// PARAMETER FILE
double read_parameter(const std::string& path, const std::string& name) {
  std::ifstream file(path);
  if (!file) {
    std::fprintf(stderr, "cannot read %s\n", path.c_str());
    std::exit(1);
  }
  const std::regex line_format(R"(\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*)");
  std::string line;
  while (std::getline(file, line)) {
    std::smatch match;
    if (std::regex_match(line, match, line_format) && match[1] == name)
      return std::stod(match[2]);
  }
  std::fprintf(stderr, "%s has no %s\n", path.c_str(), name.c_str());
  std::exit(1);
}

}  // namespace

int main(int argc, char** argv) {
  if (argc != 2) {
    std::fprintf(stderr, "usage: %s PARAMETER_FILE\n", argv[0]);
    return 1;
  }
  const std::string parameters = argv[1];

  // TRIM LAW
  // The model's flip point moves linearly from code 32 to codes 0 and 63, and +offset_mv
  // sets it at code 32. Each offset is placed halfway between the flip points of the
  // code that the search must find and of the next code up, as the search sees them with
  // its half step.
  const double offset_0 = read_parameter(parameters, "offset_code_0_mv");
  const double offset_32 = read_parameter(parameters, "offset_code_32_mv");
  const double offset_63 = read_parameter(parameters, "offset_code_63_mv");
  auto shift = [&](int code) {
    return code <= 32 ? (offset_0 - offset_32) * (32 - code) / 32.0
                      : (offset_63 - offset_32) * (code - 32) / 31.0;
  };
  auto offset_for = [&](int code) {
    const double next = code < 63 ? shift(code + 1) : 2.0 * shift(63) - shift(62);
    return -(shift(code) + next) / 2.0 - (offset_0 - offset_63) / 126.0;
  };

  // TRIM CODES
  // Across the whole range, both ends included.
  const std::vector<int> codes = {0, 1, 15, 31, 32, 33, 47, 62, 63};

  long failures = 0;
  long checks = 0;
  for (int code : codes) {
    const double offset_mv = offset_for(code);
    const std::vector<std::string> arguments = {
        "logic_bench",
        "+params=" + parameters,
        "+offset_mv=" + std::to_string(offset_mv),
        "+trim_code=" + std::to_string(code),
    };
    std::vector<const char*> pointers;
    for (const std::string& argument : arguments)
      pointers.push_back(argument.c_str());

    auto context = std::make_unique<VerilatedContext>();
    context->commandArgs(static_cast<int>(pointers.size()), pointers.data());
    auto bench = std::make_unique<Vlogic_bench>(context.get());

    while (!context->gotFinish()) {
      bench->eval();
      if (!bench->eventsPending())
        break;
      context->time(bench->nextTimeSlot());
    }
    if (!context->gotFinish()) {
      std::printf("offset %.3f mV: the bench stopped before its end\n", offset_mv);
      ++failures;
    }
    bench->final();

    std::printf("offset %.3f mV, trim code %d expected: %d checks, %d failed\n", offset_mv, code,
                bench->checks, bench->failures);
    failures += bench->failures;
    checks += bench->checks;
  }

  std::printf("failures = %ld\n", failures);
  std::printf("checks = %ld\n", checks);
  return 0;
}
