#include "wudel/liberty/LibertyText.h"

#include <cstdio>

namespace wudel {

std::string libNumber(double v) {
  char buf[40];
  std::snprintf(buf, sizeof buf, "%.10g", v);
  return buf;
}

std::string libFixed(double v) {
  char buf[40];
  std::snprintf(buf, sizeof buf, "%.10f", v);
  return buf;
}

std::string libList(const std::vector<double>& v) {
  std::string out;
  for (size_t i = 0; i < v.size(); ++i) out += (i ? ", " : "") + libNumber(v[i]);
  return out;
}

std::string libCommentSafe(const std::string& s) {
  std::string out;
  for (size_t i = 0; i < s.size(); ++i) {
    if (s[i] == '*' && i + 1 < s.size() && s[i + 1] == '/') { out += "* /"; ++i; continue; }
    if (s[i] == '/' && i + 1 < s.size() && s[i + 1] == '*') { out += "/ *"; ++i; continue; }
    out.push_back(s[i] == '\n' ? ' ' : s[i]);
  }
  return out;
}

}  // namespace wudel
