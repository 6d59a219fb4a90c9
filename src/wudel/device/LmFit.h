#pragma once
#include <functional>
#include <string>

#include <Eigen/Core>

namespace wudel {

// Residuals r(x) of length `residuals` for parameters x.
using ResidualFn = std::function<void(const Eigen::VectorXd& x, Eigen::VectorXd& r)>;

struct LmOutcome {
  Eigen::VectorXd x;
  int status = 0;       // Eigen's LevenbergMarquardtSpace::Status
  int evaluations = 0;
};

// Eigen's Levenberg-Marquardt with a forward-difference Jacobian. Throws wudel::Error naming
// `what` and Eigen's status when the fit does not converge (too many evaluations, improper
// input, non-finite parameters): a failed fit never returns a value.
LmOutcome lmFit(const ResidualFn& fn, int residuals, Eigen::VectorXd x0, const std::string& what,
                int maxEvaluations = 4000);

}  // namespace wudel
