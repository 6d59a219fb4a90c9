#include "wudel/device/LmFit.h"

#include <unsupported/Eigen/LevenbergMarquardt>
#include <unsupported/Eigen/NumericalDiff>

#include "wudel/util/Error.h"

namespace wudel {

namespace {
struct Functor {
  using Scalar = double;
  using InputType = Eigen::VectorXd;
  using ValueType = Eigen::VectorXd;
  using JacobianType = Eigen::MatrixXd;
  using QRSolver = Eigen::ColPivHouseholderQR<JacobianType>;
  enum { InputsAtCompileTime = Eigen::Dynamic, ValuesAtCompileTime = Eigen::Dynamic };
  const ResidualFn* fn;
  int n, m;
  int inputs() const { return n; }
  int values() const { return m; }
  int operator()(const Eigen::VectorXd& x, Eigen::VectorXd& r) const {
    (*fn)(x, r);
    return 0;
  }
};

const char* statusName(int s) {
  switch (s) {
    case 0: return "improper input parameters";
    case 1: return "relative reduction too small";
    case 2: return "relative error too small";
    case 3: return "relative error and reduction too small";
    case 4: return "cosinus too small";
    case 5: return "too many function evaluations";
    case 6: return "ftol too small";
    case 7: return "xtol too small";
    case 8: return "gtol too small";
    default: return "stopped";
  }
}
}  // namespace

LmOutcome lmFit(const ResidualFn& fn, int residuals, Eigen::VectorXd x0, const std::string& what,
                int maxEvaluations) {
  const int n = static_cast<int>(x0.size());
  if (residuals < n)
    throw Error("fit " + what + ": " + std::to_string(residuals) + " points for " + std::to_string(n) + " parameters");
  Functor f{&fn, n, residuals};
  Eigen::NumericalDiff<Functor> nd(f);
  Eigen::LevenbergMarquardt<Eigen::NumericalDiff<Functor>> lm(nd);
  lm.setMaxfev(maxEvaluations);
  lm.setXtol(1e-12);
  lm.setFtol(1e-12);
  auto status = lm.minimize(x0);
  LmOutcome out{x0, static_cast<int>(status), static_cast<int>(lm.nfev())};
  // 1-4: a tolerance was met; 6-8: no further improvement is possible at machine precision,
  // which is convergence too. 0, 5 and anything else is a failure.
  bool converged = (status >= 1 && status <= 4) || (status >= 6 && status <= 8);
  if (!converged)
    throw Error("fit " + what + " did not converge: " + statusName(status) + " after " + std::to_string(lm.nfev()) +
                " evaluations");
  if (!x0.allFinite()) throw Error("fit " + what + " did not converge: non-finite parameters");
  Eigen::VectorXd r(residuals);
  fn(x0, r);
  if (!r.allFinite()) throw Error("fit " + what + " did not converge: non-finite residuals at the solution");
  return out;
}

}  // namespace wudel
