#pragma once
#include <optional>
#include <vector>

#include "wudel/char/CellData.h"

namespace wudel {

// Where each of `points` sits in `grid` (relative tolerance 1e-4: the kit writes its index with 7
// decimals, 0.0013352 for 0.001335165); nothing when any point is not a grid point.
std::optional<std::vector<size_t>> gridPositions(const std::vector<double>& grid, const std::vector<double>& points);

// The tables of `full` at the given rows (slews) and columns (loads): the same measured points,
// flags included, on a coarser index. Used where the shipped index is a subset of the configured
// grid, so that the shipped comparison reads the values our library holds instead of a second run.
ArcTables subTables(const ArcTables& full, const std::vector<size_t>& rows, const std::vector<size_t>& cols);

}  // namespace wudel
