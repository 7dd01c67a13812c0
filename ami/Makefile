# Sawrex receiver IBIS-AMI library

BUILD ?= build
CXX = g++
CXXFLAGS ?= -O2 -std=c++17 -Wall -Wextra
# No host-tuned -march flag: the library must run on any x86-64 host.
SOURCES := sawrex_rx.cpp parameters.cpp ctle.cpp receiver.cpp
HEADERS := parameters.h ctle.h receiver.h
LIBRARY := $(BUILD)/libsawrex_rx.so

.PHONY: all clean

all: $(LIBRARY)

$(LIBRARY): $(addprefix $(CURDIR)/,$(SOURCES) $(HEADERS)) Makefile
	mkdir -p $(BUILD)
	$(CXX) $(CXXFLAGS) -fPIC -shared -o $@ $(addprefix $(CURDIR)/,$(SOURCES))

clean:
	rm -rf $(BUILD)
