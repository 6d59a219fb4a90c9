#pragma once
#include <cstddef>
#include <functional>

namespace wudel {

// Runs body(i) for i in [0, n) on `workers` std::threads (the pool owns the parallelism; each
// ngspice runs single-threaded). The first exception thrown by a body is rethrown after all
// workers have stopped; the remaining indices are skipped.
void parallelFor(size_t n, int workers, const std::function<void(size_t)>& body);

}  // namespace wudel
