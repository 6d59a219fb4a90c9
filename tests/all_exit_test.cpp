// How `wudel all` ends (allExitCode): CI accepts exit 3 only as "checks failed, judge them against
// UNMET.md"; any step that failed to run must make the job fail whatever came before or after it.
#include <gtest/gtest.h>

#include "wudel/cli/Command.h"

using namespace wudel;

TEST(AllExit, EveryStepPassingIsZero) {
  EXPECT_EQ(allExitCode({{"char", 0}, {"verify", 0}, {"report", 0}}), 0);
}

TEST(AllExit, FailingChecksOfVerifyOrMultAloneAreThree) {
  EXPECT_EQ(allExitCode({{"char", 0}, {"verify", 3}, {"mult", 0}, {"report", 0}}), 3);
  EXPECT_EQ(allExitCode({{"verify", 0}, {"mult", 3}}), 3);
  EXPECT_EQ(allExitCode({{"verify", 3}, {"mult", 3}}), 3);
}

// The case that made this rule: verify's 3 came first and the report's failure behind it was lost.
TEST(AllExit, AReportThatFailsAfterAFailingVerifyFailsTheJob) {
  EXPECT_EQ(allExitCode({{"char", 0}, {"verify", 3}, {"report", 1}}), 1);
  EXPECT_EQ(allExitCode({{"report", 1}, {"verify", 3}}), 1);
  EXPECT_EQ(allExitCode({{"char", 2}, {"verify", 3}, {"report", 1}}), 2);
}

// 3 from a step that has no checks is a failure to run, not failing checks.
TEST(AllExit, ThreeFromAStepWithoutChecksIsAFailure) {
  EXPECT_EQ(allExitCode({{"char", 3}, {"verify", 0}}), 1);
  EXPECT_EQ(allExitCode({{"verify", 3}, {"energy", 3}}), 1);
}
