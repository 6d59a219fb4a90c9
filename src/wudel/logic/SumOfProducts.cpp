#include "wudel/logic/SumOfProducts.h"

#include <algorithm>
#include <set>

#include "wudel/util/Error.h"

namespace wudel {

namespace {
struct Cube {
  unsigned care = 0, value = 0;  // bits where the literal appears, and its polarity
  bool operator<(const Cube& o) const { return care != o.care ? care < o.care : value < o.value; }
  bool covers(unsigned row) const { return (row & care) == value; }
};

int literals(const Cube& c) { return __builtin_popcount(c.care); }

std::vector<Cube> primeImplicants(const std::vector<bool>& table, unsigned n) {
  unsigned full = (1u << n) - 1;
  std::set<Cube> current, primes;
  for (unsigned r = 0; r < table.size(); ++r)
    if (table[r]) current.insert({full, r});
  while (!current.empty()) {
    std::set<Cube> next, merged;
    for (auto a = current.begin(); a != current.end(); ++a)
      for (auto b = std::next(a); b != current.end(); ++b) {
        if (a->care != b->care) continue;
        unsigned diff = a->value ^ b->value;
        if (__builtin_popcount(diff) != 1) continue;
        next.insert({a->care & ~diff, a->value & ~diff});
        merged.insert(*a);
        merged.insert(*b);
      }
    for (auto& c : current)
      if (!merged.count(c)) primes.insert(c);
    current = std::move(next);
  }
  return {primes.begin(), primes.end()};
}

bool coversAll(const std::vector<Cube>& cubes, const std::vector<unsigned>& rows) {
  for (unsigned r : rows) {
    bool ok = false;
    for (auto& c : cubes) ok |= c.covers(r);
    if (!ok) return false;
  }
  return true;
}

// Exact minimum cover by trying subsets of growing size; the cells here have few primes.
std::vector<Cube> minimumCover(const std::vector<Cube>& primes, const std::vector<unsigned>& ones) {
  size_t p = primes.size();
  if (p > 24) throw Error("function: too many prime implicants for an exact cover");
  std::vector<Cube> best;
  int bestLits = 1 << 30;
  for (size_t k = 1; k <= p && best.empty(); ++k) {
    for (unsigned long m = 0; m < (1ul << p); ++m) {
      if (static_cast<size_t>(__builtin_popcountl(m)) != k) continue;
      std::vector<Cube> pick;
      int lits = 0;
      for (size_t i = 0; i < p; ++i)
        if (m >> i & 1) {
          pick.push_back(primes[i]);
          lits += literals(primes[i]);
        }
      if (lits < bestLits && coversAll(pick, ones)) {
        best = pick;
        bestLits = lits;
      }
    }
  }
  return best;
}
}  // namespace

std::string minimalSumOfProducts(const std::vector<bool>& table, const std::vector<std::string>& inputs) {
  unsigned n = static_cast<unsigned>(inputs.size());
  if (table.size() != (size_t(1) << n)) throw Error("function: truth table size does not match the inputs");
  std::vector<unsigned> ones;
  for (unsigned r = 0; r < table.size(); ++r)
    if (table[r]) ones.push_back(r);
  if (ones.empty()) return "0";
  if (ones.size() == table.size()) return "1";
  auto cover = minimumCover(primeImplicants(table, n), ones);
  // Terms in a stable order: fewer literals first, then by the literals in pin order.
  std::sort(cover.begin(), cover.end(), [&](const Cube& a, const Cube& b) {
    if (literals(a) != literals(b)) return literals(a) < literals(b);
    for (unsigned i = 0; i < n; ++i) {
      int ka = (a.care >> i & 1) ? ((a.value >> i & 1) ? 1 : 2) : 3;
      int kb = (b.care >> i & 1) ? ((b.value >> i & 1) ? 1 : 2) : 3;
      if (ka != kb) return ka < kb;
    }
    return false;
  });
  std::string out;
  for (auto& c : cover) {
    if (!out.empty()) out += " | ";
    std::string term;
    for (unsigned i = 0; i < n; ++i) {
      if (!(c.care >> i & 1)) continue;
      if (!term.empty()) term += "&";
      term += ((c.value >> i & 1) ? "" : "!") + inputs[i];
    }
    out += "(" + term + ")";
  }
  return out;
}

}  // namespace wudel
