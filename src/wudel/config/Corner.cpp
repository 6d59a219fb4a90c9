#include "wudel/config/Corner.h"

#include <cmath>
#include <cstdio>
#include <regex>

#include "wudel/util/Error.h"

namespace wudel {

std::string voltsName(double v) {
  long mv10 = std::lround(v * 10000.0);  // 0.1 mV resolution
  long whole = mv10 / 10000;
  long frac = mv10 % 10000;
  char buf[32];
  std::snprintf(buf, sizeof buf, "%04ld", frac);
  std::string f(buf);
  while (f.size() > 2 && f.back() == '0') f.pop_back();
  return std::to_string(whole) + "v" + f;
}

std::string tempName(double tempC) {
  long t = std::lround(tempC);
  char buf[32];
  // The kit writes n40C for -40 C and 025C for 25 C.
  std::snprintf(buf, sizeof buf, t < 0 ? "n%02ldC" : "%03ldC", std::labs(t));
  return buf;
}

std::string Corner::name() const { return process + "_" + tempName(tempC) + "_" + voltsName(vdd); }

Corner parseCornerName(const std::string& name) {
  static const std::regex re("^([a-z]+)_(n?)([0-9]+)C_([0-9]+)v([0-9]+)$");
  std::smatch m;
  if (!std::regex_match(name, m, re)) throw Error("malformed corner name '" + name + "'");
  Corner c;
  c.process = m[1];
  c.tempC = std::stod(m[3].str()) * (m[2].length() ? -1.0 : 1.0);
  c.vdd = std::stod(m[4].str() + "." + m[5].str());
  return c;
}

}  // namespace wudel
