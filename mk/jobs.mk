# ------------------------------------------------------------------------------
# jobs.mk  Runs each line of a job list once
# ------------------------------------------------------------------------------

# A line that ended without error leaves a stamp named by its line number
# in a folder beside the list, so that a second make runs only the lines
# that failed or never ran. A changed list runs every line again.
ifeq ($(LIST),)
$(error give the job list as LIST=FILE, as written by omniarc-scan jobs --out FILE)
endif
ifeq ($(wildcard $(LIST)),)
$(error job list $(LIST) not found)
endif

STAMPS  := $(LIST).done
NUMBERS := $(shell sed -n '/[^[:space:]]/=' '$(LIST)')

ifeq ($(NUMBERS),)
$(error job list $(LIST) holds no job)
endif

.PHONY: all

all: $(addprefix $(STAMPS)/line_,$(NUMBERS))

$(STAMPS)/line_%: $(LIST)
	@mkdir -p $(STAMPS)
	@line=$$(sed -n '$*p' '$(LIST)'); echo "$$line"; sh -c "$$line"
	@touch $@
