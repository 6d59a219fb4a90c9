#include "wudel/engine/Progress.h"

#include <unistd.h>

#include <cstdio>
#include <cstdlib>

namespace wudel {

Progress::Progress(std::string label, size_t total)
    : label_(std::move(label)), total_(total), start_(std::chrono::steady_clock::now()), last_(start_) {
  const char* e = std::getenv("WUDEL_PROGRESS");
  tty_ = ::isatty(2) != 0 && !(e && std::string(e) == "0");
}

Progress::~Progress() {
  if (total_ > 0) draw(true);
}

void Progress::step(bool flagged) {
  ++done_;
  if (flagged) ++flagged_;
  draw(false);
}

void Progress::draw(bool final) {
  std::lock_guard<std::mutex> lock(mu_);
  auto now = std::chrono::steady_clock::now();
  double el = std::chrono::duration<double>(now - start_).count();
  size_t d = done_;
  if (tty_) {
    if (!final && std::chrono::duration<double>(now - last_).count() < 0.5) return;
    last_ = now;
    std::fprintf(stderr, "\r[%s] %zu/%zu decks, %zu flagged, %.0f s%s", label_.c_str(), d, total_,
                 static_cast<size_t>(flagged_), el, final ? "\n" : "");
  } else {
    size_t decile = total_ ? d * 10 / total_ : 10;
    if (!final && decile == lastDecile_) return;
    if (final && lastDecile_ == 10) return;
    lastDecile_ = decile;
    std::fprintf(stderr, "[%s] %zu/%zu decks, %zu flagged, %.0f s\n", label_.c_str(), d, total_,
                 static_cast<size_t>(flagged_), el);
  }
}

}  // namespace wudel
