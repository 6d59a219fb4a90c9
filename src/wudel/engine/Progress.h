#pragma once
#include <atomic>
#include <chrono>
#include <mutex>
#include <string>

namespace wudel {

// One line on stderr, redrawn at most twice a second: "[char] 12/40 decks, 1 flagged, 35 s".
// Quiet when stderr is not a terminal unless WUDEL_PROGRESS=1, so CI logs hold a line per 10 %.
class Progress {
public:
  Progress(std::string label, size_t total);
  ~Progress();
  void step(bool flagged);

private:
  void draw(bool final);
  std::string label_;
  size_t total_;
  std::atomic<size_t> done_{0}, flagged_{0};
  std::chrono::steady_clock::time_point start_, last_;
  std::mutex mu_;
  bool tty_;
  size_t lastDecile_ = 0;
};

}  // namespace wudel
