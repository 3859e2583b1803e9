#include <gtest/gtest.h>

#include <csignal>
#include <sched.h>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <string>
#include <sys/wait.h>

#include "check/mapping.hpp"
#include "check/sta_run.hpp"
#include "common/build_lock.hpp"
#include "common/error.hpp"
#include "common/process.hpp"
#include "common/text.hpp"
#include "liberty/characterize.hpp"

namespace {

namespace fs = std::filesystem;

fs::path freshFolder(const std::string& name) {
  auto folder = fs::path(testing::TempDir()) / ("rovit_process_" + name);
  fs::remove_all(folder);
  fs::create_directories(folder);
  return folder;
}

// PATH for one test, put back at its end
class PathFor {
 public:
  explicit PathFor(const std::string& value) : saved_(std::getenv("PATH") ? std::getenv("PATH") : "") {
    setenv("PATH", value.c_str(), 1);
  }
  ~PathFor() { setenv("PATH", saved_.c_str(), 1); }

 private:
  std::string saved_;
};

std::string messageOf(const std::function<void()>& call) {
  try {
    call();
  } catch (const rovit::Error& error) {
    return error.what();
  }
  return "";
}

}  // namespace

// WAIT STATUS
TEST(Process, WaitStatusIsDecoded) {
  EXPECT_EQ(rovit::describeWaitStatus(0), "exited with status 0");
  EXPECT_EQ(rovit::describeWaitStatus(3 << 8), "exited with status 3");
  EXPECT_NE(rovit::describeWaitStatus(127 << 8).find("not found on PATH"), std::string::npos);
  EXPECT_NE(rovit::describeWaitStatus(126 << 8).find("cannot be executed"), std::string::npos);
  EXPECT_EQ(rovit::describeWaitStatus(SIGKILL), "was killed by SIGKILL (signal 9)");
  EXPECT_EQ(rovit::describeWaitStatus(SIGSEGV), "was killed by SIGSEGV (signal 11)");
  EXPECT_EQ(rovit::describeWaitStatus(32512), rovit::describeWaitStatus(127 << 8));
}

// RUNNING
TEST(Process, CapturesBothStreamsAndTheStatus) {
  rovit::ProgramRun run;
  run.arguments = {"sh", "-c", "echo out; echo err 1>&2; exit 3"};
  auto result = rovit::runProgram(run);
  EXPECT_FALSE(result.ok());
  EXPECT_EQ(result.describe("sh"), "sh exited with status 3");
  EXPECT_NE(result.captured.find("out\n"), std::string::npos);
  EXPECT_NE(result.captured.find("err\n"), std::string::npos);
}

TEST(Process, SetsAndRemovesVariablesAndRunsInItsFolder) {
  auto folder = freshFolder("environment");
  setenv("ROVIT_TEST_GONE", "here", 1);
  rovit::ProgramRun run;
  run.arguments = {"sh", "-c", "echo \"$ROVIT_TEST_SET/${ROVIT_TEST_GONE:-unset}/$(pwd)\"; echo to-err 1>&2"};
  run.variables = {{"ROVIT_TEST_SET", "set"}};
  run.removed = {"ROVIT_TEST_GONE"};
  run.folder = folder;
  run.output = "rovit_process_environment.out";
  run.errors = folder / "errors.txt";
  auto result = rovit::runProgram(run);
  ASSERT_TRUE(result.ok());
  auto written = fs::current_path() / "rovit_process_environment.out";
  EXPECT_EQ(rovit::readFile(written), "set/unset/" + fs::canonical(folder).string() + "\n");
  EXPECT_EQ(rovit::readFile(folder / "errors.txt"), "to-err\n");
  fs::remove(written);
  unsetenv("ROVIT_TEST_GONE");
}

TEST(Process, SignalIsNamed) {
  rovit::ProgramRun run;
  run.arguments = {"sh", "-c", "kill -TERM $$"};
  auto result = rovit::runProgram(run);
  EXPECT_EQ(result.describe("sh"), "sh was killed by SIGTERM (signal 15)");
}

// MISSING TOOLS
TEST(Process, MissingProgramIsNamed) {
  auto empty = freshFolder("empty_path");
  PathFor path(empty.string());
  rovit::ProgramRun run;
  run.arguments = {"ngspice", "-v"};
  EXPECT_EQ(messageOf([&] { rovit::runProgram(run); }), "ngspice was not found on PATH");
  run.arguments = {(empty / "absent").string()};
  EXPECT_NE(messageOf([&] { rovit::runProgram(run); }).find("was not found at"), std::string::npos);
}

TEST(Process, MissingNgspiceStaAndYosysAreNamed) {
  auto folder = freshFolder("missing_tools");
  PathFor path(folder.string());
  EXPECT_EQ(messageOf([] { rovit::ngspiceVersion("ngspice"); }), "ngspice was not found on PATH");
  EXPECT_EQ(messageOf([&] { rovit::runStaScript(folder / "x.tcl", {}, folder / "x.log", "a test"); }),
            "OpenSTA (sta) was not found on PATH");
  std::ofstream(folder / "design.v") << "module top(input a, output y); assign y = ~a; endmodule\n";
  std::ofstream(folder / "lib.lib") << "library (x) { }\n";
  auto mapped = rovit::mapOntoLibrary(folder / "design.v", folder / "lib.lib", folder / "logs");
  EXPECT_FALSE(mapped.pass);
  EXPECT_EQ(mapped.message, "Yosys (yosys) was not found on PATH");
}

TEST(Process, ToolThatFailsIsDecoded) {
  auto folder = freshFolder("failing_tool");
  auto fake = folder / "sta";
  std::ofstream(fake) << "#!/bin/sh\necho 'cannot open script' \nexit 2\n";
  fs::permissions(fake, fs::perms::owner_all);
  PathFor path(folder.string() + ":" + std::string(std::getenv("PATH")));
  auto message = messageOf([&] { rovit::runStaScript(folder / "x.tcl", {}, folder / "x.log", "a test"); });
  EXPECT_NE(message.find("OpenSTA (sta) exited with status 2 on a test"), std::string::npos) << message;
}

// BUILD FOLDER LOCK
TEST(BuildLock, SecondHolderIsRefusedWithTheFirstNamed) {
  auto folder = freshFolder("lock") / "build";
  {
    rovit::BuildLock first(folder, "rovit characterize study/ci.toml");
    auto message = messageOf([&] { rovit::BuildLock second(folder, "rovit sweep study/ci.toml"); });
    EXPECT_NE(message.find("in use by another rovit run"), std::string::npos) << message;
    EXPECT_NE(message.find("process " + std::to_string(::getpid())), std::string::npos) << message;
    EXPECT_NE(message.find("rovit characterize study/ci.toml"), std::string::npos) << message;
  }
  EXPECT_NO_THROW(rovit::BuildLock third(folder, "rovit sweep study/ci.toml"));
}

TEST(BuildLock, FolderThatCannotBeMadeFails) {
  auto folder = freshFolder("lock_blocked");
  std::ofstream(folder / "plain") << "a file\n";
  EXPECT_THROW(rovit::BuildLock(folder / "plain" / "build", "rovit"), rovit::Error);
}

// WORKER COUNT
TEST(Process, UsableCoresFollowTheAffinityMask) {
  cpu_set_t saved;
  ASSERT_EQ(sched_getaffinity(0, sizeof saved, &saved), 0);
  EXPECT_EQ(rovit::usableCores(), CPU_COUNT(&saved));

  int first = 0;
  while (!CPU_ISSET(first, &saved)) ++first;
  cpu_set_t one;
  CPU_ZERO(&one);
  CPU_SET(first, &one);
  ASSERT_EQ(sched_setaffinity(0, sizeof one, &one), 0);
  EXPECT_EQ(rovit::usableCores(), 1);
  ASSERT_EQ(sched_setaffinity(0, sizeof saved, &saved), 0);
}
