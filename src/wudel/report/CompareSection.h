#pragma once
#include <string>

namespace wudel {

// The report's "Delay models against measured chain delays" section from DIR/errors/summary.csv:
// one nominal table (model x edge x region) and one PVT table (perturbation x model), each with
// the thesis's figures beside ours. The full table stays in the CSV.
std::string compareSection(const std::string& outDir);

}  // namespace wudel
