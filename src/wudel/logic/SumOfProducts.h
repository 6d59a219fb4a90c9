#pragma once
#include <string>
#include <vector>

namespace wudel {

// A minimal sum-of-products Liberty string for a truth table (bit i of the row is inputs[i]):
// prime implicants (Quine-McCluskey), then the cover with the fewest terms, then fewest
// literals. Written as the kit writes its functions: "(A&!B) | (!A&B)", "(!A)"; "0" / "1"
// for constants.
std::string minimalSumOfProducts(const std::vector<bool>& table, const std::vector<std::string>& inputs);

}  // namespace wudel
